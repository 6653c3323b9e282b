* JUNCO cell_im3: one transconductor on the real bias chain, loaded as node 1
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice

* peak of each tone, differential; --at tone=0.05 gives the half-amplitude run
.param tone = 0.1

vdd     vdd    0   {vdd}
vtone1  dm1    0   dc 0 sin(0 {tone} 4.0meg)
vtone2  dm     dm1 dc 0 sin(0 {tone} 4.4meg)
* Started from the enabled operating point, because a start from power-down
* leaves the cell drifting with its tones for over 10 us at ff.
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}

* bias chain
xbias   ibias en vbn vbp vdd 0 junco_bias
xrep    vcm tail tail vaux rcmo rcmo emirror emirror auxd auxd vbn vbp en vdd 0 junco_replica

* device under test and the second cell on node 1, sharing its common-mode loop
xdut    vinp vinn node1p node1n vcm cmfb1 cmfb1 tail vaux vbn en auxen vdd 0 junco_ota
xgmd    vcm vcm node1p node1n vcm cmfb1 cmfb1 tail vaux vbn en auxen vdd 0 junco_ota

* node 1 load: termination, bank at code 6, the next cell's input
xrt1a   node1p rt1mid 0 sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
xrt1b   rt1mid node1n 0 sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
xcb1    node1p node1n 0 c6 c6 0 vdd 0 junco_capbank1
vcode6  c6     0   {vdd}
xgma    node1p node1n node2p node2n vcm cmfb2 cmfb2 tail vaux vbn en auxen vdd 0 junco_ota
xrt2a   node2p rt2mid 0 sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
xrt2b   rt2mid node2n 0 sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1

* wire loads as in the filter, 0.1 fF/um over 300 um
cwire1p node1p 0   30f
cwire1n node1n 0   30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(node1p) v(node1n)
tran 0.5n 3.0u 0 0.5n
let vod = v(node1p) - v(node1n)
linearize vod
wrdata cell_on.txt vod
alter vauxen dc = 0
tran 0.5n 3.0u 0 0.5n
let vod = v(node1p) - v(node1n)
linearize vod
wrdata cell_off.txt vod
.endc
.end
