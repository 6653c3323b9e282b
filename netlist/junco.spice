* ==============================================================================
* junco.spice   JUNCO third-order Gm-C filter, top level
* ==============================================================================

* ==============================================================================
* Termination length, shared with the cell testbench
* ==============================================================================
.param term_l = 7.51

* ==============================================================================
* Core with its loops broken out
* ==============================================================================
.subckt junco_core vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd vss
+ cmo1 cmg1 cmo2 cmg2 cmo3 cmg3 rcmo rcmg tailo tail emo emg auxd auxf vaux vbn vbp

* transconductors
* GM_B and GM_D invert by their swapped input wires
XGM_IN  vinp   vinn   node1p node1n vcm cmo1 cmg1 tail vaux vbn en auxen vdd vss junco_ota
XGM_A   node1p node1n node2p node2n vcm cmo2 cmg2 tail vaux vbn en auxen vdd vss junco_ota
XGM_B   voutn  voutp  node2p node2n vcm cmo2 cmg2 tail vaux vbn en auxen vdd vss junco_ota
XGM_C   node2p node2n voutp  voutn  vcm cmo3 cmg3 tail vaux vbn en auxen vdd vss junco_ota
XGM_D   node2n node2p node1p node1n vcm cmo1 cmg1 tail vaux vbn en auxen vdd vss junco_ota

* capacitor banks, sized in tools/capbank.tcl
XCB1 node1p node1n code3 code2 code1 code0 vdd vss junco_capbank1
XCB2 node2p node2n code3 code2 code1 code0 vdd vss junco_capbank2
XCB3 voutp  voutn  code3 code2 code1 code0 vdd vss junco_capbank3

* terminations, 4.0 kohm differential at tt, set for -6.0 dB passband gain
* with the cells' output resistance
XRT1A node1p rt1_mid vss sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
XRT1B rt1_mid node1n vss sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
XRT3A voutp  rt3_mid vss sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1
XRT3B rt3_mid voutn  vss sky130_fd_pr__res_high_po W=1.41 L=term_l mult=1

* bias
Xreplica vcm tailo tail vaux rcmo rcmg emo emg auxd auxf vbn vbp en vdd vss junco_replica
Xbias    ibias en vbn vbp vdd vss junco_bias

* wire loads
* 0.1 fF/um of metal over the expected route per side: 300 um at nodes 1 and 3,
* 400 um at node 2, 600 um for tail, vaux and vbn from the replica and the
* bias to the five cells, 200 um for vbp to the replica.
C_wire_node1p node1p vss 30f
C_wire_node1n node1n vss 30f
C_wire_node2p node2p vss 40f
C_wire_node2n node2n vss 40f
C_wire_voutp  voutp  vss 30f
C_wire_voutn  voutn  vss 30f
C_wire_tail   tail   vss 60f
C_wire_vaux   vaux   vss 60f
C_wire_vbn    vbn    vss 60f
C_wire_vbp    vbp    vss 20f
.ends junco_core

* ==============================================================================
* Filter with every loop closed
* ==============================================================================
.subckt junco vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd vss
Xcore vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd vss
+ cmfb1 cmfb1 cmfb2 cmfb2 cmfb3 cmfb3 replica_cmfb replica_cmfb vtail vtail emirror emirror auxd auxd vaux vbn vbp junco_core
.ends junco
