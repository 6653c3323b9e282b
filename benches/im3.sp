* JUNCO im3: two tones at 4.0 and 4.4 MHz, each 200 mVpp differential
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vtone1  dm1    0   dc 0 ac 1 sin(0 0.1 4.0meg)
vtone2  dm     dm1 dc 0 sin(0 0.1 4.4meg)
* Started from the enabled operating point: a start from power-down leaves
* the window in the wake-up tail, and from here windows from 0.5 us on agree.
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

.include $ROOT/benches/lib/choose_code.ctl

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn)
tran 0.5n 3.0u 0 0.5n
let vod = v(voutp) - v(voutn)
linearize vod
wrdata im3.txt vod
.endc
.end
