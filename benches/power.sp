* JUNCO power: supply and reference current, enabled
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   0
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

.control
set num_threads=1
tran 5n 2u
meas tran idd avg i(vdd) from=1u to=2u
meas tran iref avg i(vibias) from=1u to=2u
meas tran icm avg i(vcmsrc) from=1u to=2u
let p_mw = (iref - idd) * @vdd[dc] * 1e3
echo "p_mw = $&p_mw"
let idd_ma = -idd * 1e3
echo "idd_ma = $&idd_ma"
let vcm_ua = -icm * 1e6
echo "vcm_ua = $&vcm_ua"
.endc
.end
