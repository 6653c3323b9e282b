* JUNCO powerdown: current from vdd, ibias and vcm with enable low
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

* known load across the supply; --at plant=4u gives the planted-leakage run
.param plant = 0
vdd     vdd    0   {vdd}
iplant  vdd    0   {plant}
vdm     dm     0   0
ven     en     0   0
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

.control
set num_threads=1
tran 5n 2u
meas tran idd avg i(vdd) from=1u to=2u
meas tran iref avg i(vibias) from=1u to=2u
meas tran icm avg i(vcmsrc) from=1u to=2u
meas tran pin_high max v(ibias) from=1u to=2u
meas tran pin_low min v(ibias) from=1u to=2u
let supply = @vdd[dc]
* vcm counts by magnitude, since a pin that sources current loads the
* chip's reference as much as one that sinks it
let vdd_ua = -idd * 1e6
let ibias_ua = iref * 1e6
let vcm_ua = -icm * 1e6
let idd_ua = vdd_ua + ibias_ua + abs(vcm_ua)
echo "vdd_ua = $&vdd_ua"
echo "ibias_ua = $&ibias_ua"
echo "vcm_ua = $&vcm_ua"
echo "ibias_pin_max_v = $&pin_high"
echo "ibias_pin_min_v = $&pin_low"
* an ibias pin outside the rails voids the figure
if pin_high > supply + 0.05
  echo "powerdown: ibias pin above vdd"
else
  if pin_low < -0.05
    echo "powerdown: ibias pin below vss"
  else
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
