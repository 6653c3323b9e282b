* JUNCO cmfb_loop: common-mode loops of nodes 1 to 3 and the replica
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   0
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0
+       cmo1 cmg1 cmo2 cmg2 cmo3 cmg3 rcmo rcmg tailo tailo emirror emirror auxd auxd vaux vbn vbp junco_core

* loop probes: series source from amplifier output to load gates, shunt
* source into the amplifier output
vprobe1 cmg1   cmo1 dc 0 ac 0
iprobe1 0      cmo1 dc 0 ac 0
vprobe2 cmg2   cmo2 dc 0 ac 0
iprobe2 0      cmo2 dc 0 ac 0
vprobe3 cmg3   cmo3 dc 0 ac 0
iprobe3 0      cmo3 dc 0 ac 0
vprobe4 rcmg   rcmo dc 0 ac 0
iprobe4 0      rcmo dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let high = @vdd[dc]
* The sweep starts at 1 Hz because the node loops have their first pole
* near 800 Hz and the margin reading needs a first point near 0 deg.
set names   = ( node1 node2 node3 replica )
set drivers = ( cmo1 cmo2 cmo3 rcmo )
set loads   = ( cmg1 cmg2 cmg3 rcmg )
foreach code 0 15
  if $code = 15
    alter vc3 dc = $&high
    alter vc2 dc = $&high
    alter vc1 dc = $&high
    alter vc0 dc = $&high
  end
  foreach loop 1 2 3 4
    set name = $names[$loop]
    set driver = $drivers[$loop]
    set load = $loads[$loop]
    alter vprobe$loop ac = 1
    ac dec 20 1 10g
    wrdata {$name}_code{$code}_v.txt v($driver) v($load)
    alter vprobe$loop ac = 0
    alter iprobe$loop ac = 1
    ac dec 20 1 10g
    wrdata {$name}_code{$code}_i.txt i(vprobe$loop)
    alter iprobe$loop ac = 0
  end
end
.endc
.end
