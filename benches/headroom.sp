* JUNCO headroom: VDS - VDSAT of every tail in the whole filter
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   0
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0 junco

* probe copies of the main tail (M3), the auxiliary tail (M7) and the
* replica's tail copies
* The extracted cells have no device names to read, so each tail is copied
* here and set to the terminal voltages of its original in a second
* operating point. The copies carry no current of the filter.
vgmt    gmt    0   0
vgat    gat    0   0
vbat    bat    0   {vdd}
vdmt_in dmt_in 0 0
xmt_in  dmt_in gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdat_in dat_in 0 0
vsat_in sat_in 0 0
xat_in  dat_in gat sat_in bat sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdmt_a dmt_a 0 0
xmt_a  dmt_a gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdat_a dat_a 0 0
vsat_a sat_a 0 0
xat_a  dat_a gat sat_a bat sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdmt_b dmt_b 0 0
xmt_b  dmt_b gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdat_b dat_b 0 0
vsat_b sat_b 0 0
xat_b  dat_b gat sat_b bat sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdmt_c dmt_c 0 0
xmt_c  dmt_c gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdat_c dat_c 0 0
vsat_c sat_c 0 0
xat_c  dat_c gat sat_c bat sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdmt_d dmt_d 0 0
xmt_d  dmt_d gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=16
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdat_d dat_d 0 0
vsat_d sat_d 0 0
xat_d  dat_d gat sat_d bat sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* replica tail copies: pair, CMFB and auxiliary reference tails, auxiliary injection
vdrt    drt    0   0
xrt     drt gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=72 nf=32
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdrc    drc    0   0
xrc     drc gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2.25 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdra    dra    0   0
xra     dra gmt 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=6.69 nf=3
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vdri    dri    0   0
vsri    sri    0   0
xri     dri gat sri bat sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* replica auxiliary mirror's sensing device, whose drain sits a follower's
* gate-source voltage above vaux
vdsd    dsd    0   0
xsd     dsd gat bat bat sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' as='int((nf+2)/2) * W/nf * 0.29' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let high = @vdd[dc]
alter vgmt dc = v(xf.vtail)
alter vgat dc = v(xf.vaux)
alter vdmt_in dc = v(xf.xcore.xgm_in.mid)
alter vdat_in dc = v(xf.xcore.xgm_in.xa)
alter vsat_in dc = v(xf.xcore.xgm_in.xs)
alter vdmt_a dc = v(xf.xcore.xgm_a.mid)
alter vdat_a dc = v(xf.xcore.xgm_a.xa)
alter vsat_a dc = v(xf.xcore.xgm_a.xs)
alter vdmt_b dc = v(xf.xcore.xgm_b.mid)
alter vdat_b dc = v(xf.xcore.xgm_b.xa)
alter vsat_b dc = v(xf.xcore.xgm_b.xs)
alter vdmt_c dc = v(xf.xcore.xgm_c.mid)
alter vdat_c dc = v(xf.xcore.xgm_c.xa)
alter vsat_c dc = v(xf.xcore.xgm_c.xs)
alter vdmt_d dc = v(xf.xcore.xgm_d.mid)
alter vdat_d dc = v(xf.xcore.xgm_d.xa)
alter vsat_d dc = v(xf.xcore.xgm_d.xs)
alter vdrt dc = v(xf.xcore.xreplica.tailsrc)
alter vdrc dc = v(xf.xcore.xreplica.cmtaild)
alter vdra dc = v(xf.xcore.xreplica.auxc)
alter vdri dc = v(xf.xcore.xreplica.auxx)
alter vsri dc = v(xf.xcore.xreplica.auxs)
alter vdsd dc = v(xf.auxd)

* probe copies at their originals' voltages
op
let main = vector(5)
let aux = vector(5)
let main[0] = @m.xmt_in.msky130_fd_pr__nfet_01v8[vds] - @m.xmt_in.msky130_fd_pr__nfet_01v8[vdsat]
let aux[0] = abs(@m.xat_in.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xat_in.msky130_fd_pr__pfet_01v8[vdsat])
let main[1] = @m.xmt_a.msky130_fd_pr__nfet_01v8[vds] - @m.xmt_a.msky130_fd_pr__nfet_01v8[vdsat]
let aux[1] = abs(@m.xat_a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xat_a.msky130_fd_pr__pfet_01v8[vdsat])
let main[2] = @m.xmt_b.msky130_fd_pr__nfet_01v8[vds] - @m.xmt_b.msky130_fd_pr__nfet_01v8[vdsat]
let aux[2] = abs(@m.xat_b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xat_b.msky130_fd_pr__pfet_01v8[vdsat])
let main[3] = @m.xmt_c.msky130_fd_pr__nfet_01v8[vds] - @m.xmt_c.msky130_fd_pr__nfet_01v8[vdsat]
let aux[3] = abs(@m.xat_c.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xat_c.msky130_fd_pr__pfet_01v8[vdsat])
let main[4] = @m.xmt_d.msky130_fd_pr__nfet_01v8[vds] - @m.xmt_d.msky130_fd_pr__nfet_01v8[vdsat]
let aux[4] = abs(@m.xat_d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xat_d.msky130_fd_pr__pfet_01v8[vdsat])
let replica = vector(4)
let replica[0] = @m.xrt.msky130_fd_pr__nfet_01v8[vds] - @m.xrt.msky130_fd_pr__nfet_01v8[vdsat]
let replica[1] = @m.xrc.msky130_fd_pr__nfet_01v8[vds] - @m.xrc.msky130_fd_pr__nfet_01v8[vdsat]
let replica[2] = @m.xra.msky130_fd_pr__nfet_01v8[vds] - @m.xra.msky130_fd_pr__nfet_01v8[vdsat]
let replica[3] = abs(@m.xri.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xri.msky130_fd_pr__pfet_01v8[vdsat])
let sense = abs(@m.xsd.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xsd.msky130_fd_pr__pfet_01v8[vdsat])

* A loop that failed to start leaves every tail off with a wide margin, so
* the figures are printed only when the weakest tail carries current.
let current = vector(5)
let current[0] = @m.xmt_in.msky130_fd_pr__nfet_01v8[id]
let current[1] = abs(@m.xat_in.msky130_fd_pr__pfet_01v8[id])
let current[2] = @m.xrc.msky130_fd_pr__nfet_01v8[id]
let current[3] = abs(@m.xri.msky130_fd_pr__pfet_01v8[id])
let current[4] = abs(@m.xsd.msky130_fd_pr__pfet_01v8[id])
let current_min_ua = vecmin(current) * 1e6
echo "tail_current_min_ua = $&current_min_ua"

let margin_main = vecmin(main)
let margin_aux = vecmin(aux)
let margin_replica = vecmin(replica)
let margin = margin_main
if margin_aux < margin
  let margin = margin_aux
end
if margin_replica < margin
  let margin = margin_replica
end
if current_min_ua > 1
  echo "tail_margin_main_v = $&margin_main"
  echo "tail_margin_aux_v = $&margin_aux"
  echo "tail_margin_replica_v = $&margin_replica"
  echo "tail_margin_v = $&margin"
  echo "aux_sense_margin_v = $&sense"
end
.endc
.end
