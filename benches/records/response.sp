* JUNCO response: magnitude at codes 0, 6 and 15 for the datasheet
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   dc 0 ac 1
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]

* code 0
ac dec 40 100k 100meg
let gain_code0 = db(v(voutp) - v(voutn))
wrdata response_code0.txt gain_code0

* code 6
alter vc2 dc = $&high
alter vc1 dc = $&high
ac dec 40 100k 100meg
let gain_code6 = db(v(voutp) - v(voutn))
wrdata response_code6.txt gain_code6

* code 15
alter vc3 dc = $&high
alter vc0 dc = $&high
ac dec 40 100k 100meg
let gain_code15 = db(v(voutp) - v(voutn))
wrdata response_code15.txt gain_code15
meas ac passband_db find gain_code15 at=100e3
.endc
.end
