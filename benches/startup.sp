* JUNCO startup: tail bias from a supply ramp, from enable and long enabled
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

* supply ramps to vdd by 1 us with enable tied high, then enable drops
* at 5 us and rises again at 6 us
.param rampend = 1u
vdm     dm     0   0
ven     en     0   dc 0 pwl(0 0 {rampend} {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0
+       cmo1 cmo1 cmo2 cmo2 cmo3 cmo3 rcmo rcmo tail tail emirror emirror auxd auxd vaux vbn vbp junco_core
vdd     vdd    0   dc 0 pwl(0 0 {rampend} {vdd})

* tail current probe: a 5 um slice of the main tail on the tail line
xprobe  probed tail 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vprobe  probed 0   0.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vprobe)

* ramp and enable segments
tran 2n 10u 0 2n
let itail = -i(vprobe)
let tramp = 0 * time + 1e-6
let tenable = 0 * time + 6.0005e-6
let tdisable = 0 * time + 5e-6
linearize itail tramp tenable tdisable
wrdata startup.txt itail tramp tenable tdisable

* Reference level: a separate 20 us run from the enabled operating point,
* so that a segment that stalls at a wrong level can't match it by chance.
let high = @vauxen[dc]
alter vdd dc = $&high
alter @vdd[pwl] = [ 0 $&high 1 $&high ]
alter ven dc = $&high
alter @ven[pwl] = [ 0 $&high 1 $&high ]
tran 10n 20u 0 10n
let itail = -i(vprobe)
linearize itail
wrdata startup_long.txt itail
.endc
.end
