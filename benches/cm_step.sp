* JUNCO cm_step: common-mode kicks into nodes 1 to 3 and a vcm step
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   0
ven     en     0   dc 0 pwl(0 0 100n 0 101n {vdd})
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

* 10 uA for 20 ns into both sides of one node, 1 ns edges
ikick1p 0 xf.xcore.node1p pulse(0 10u 2.5u 1n 1n 19n 1)
ikick1n 0 xf.xcore.node1n pulse(0 10u 2.5u 1n 1n 19n 1)
ikick2p 0 xf.xcore.node2p pulse(0 10u 3.0u 1n 1n 19n 1)
ikick2n 0 xf.xcore.node2n pulse(0 10u 3.0u 1n 1n 19n 1)
ikick3p 0 voutp           pulse(0 10u 3.5u 1n 1n 19n 1)
ikick3n 0 voutn           pulse(0 10u 3.5u 1n 1n 19n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xf.xcore.node1p) v(xf.xcore.node1n) v(xf.xcore.node2p) v(xf.xcore.node2n) v(voutp) v(voutn)

* 10 mV step of the vcm reference at 4 us, 1 ns edge
let low = @vcmsrc[dc]
let stepped = low + 0.01
alter @vcmsrc[pwl] = [ 0 $&low 4u $&low 4.001u $&stepped ]

let high = @vdd[dc]
foreach code 0 15
  if $code = 15
    alter vc3 dc = $&high
    alter vc2 dc = $&high
    alter vc1 dc = $&high
    alter vc0 dc = $&high
  end
  tran 0.5n 4.8u 0 1n
  let cm1 = (v(xf.xcore.node1p) + v(xf.xcore.node1n)) / 2
  let cm2 = (v(xf.xcore.node2p) + v(xf.xcore.node2n)) / 2
  let cm3 = (v(voutp) + v(voutn)) / 2
  let tkick1 = 0 * time + 2.5e-6
  let tkick2 = 0 * time + 3.0e-6
  let tkick3 = 0 * time + 3.5e-6
  let wkick = 0 * time + 21e-9
  let tstep = 0 * time + 4.0e-6
  linearize cm1 cm2 cm3 tkick1 tkick2 tkick3 wkick tstep
  wrdata cm_step_code{$code}.txt cm1 cm2 cm3 tkick1 tkick2 tkick3 wkick tstep
end
.endc
.end
