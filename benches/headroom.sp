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

.control
set num_threads=1
op

* main tails
let main = vector(5)
let main[0] = @m.xf.xcore.xgm_in.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xgm_in.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let main[1] = @m.xf.xcore.xgm_a.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xgm_a.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let main[2] = @m.xf.xcore.xgm_b.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xgm_b.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let main[3] = @m.xf.xcore.xgm_c.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xgm_c.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let main[4] = @m.xf.xcore.xgm_d.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xgm_d.xm3.msky130_fd_pr__nfet_01v8[vdsat]

* auxiliary tails, pfet: magnitudes
let aux = vector(5)
let aux[0] = abs(@m.xf.xcore.xgm_in.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xgm_in.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let aux[1] = abs(@m.xf.xcore.xgm_a.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xgm_a.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let aux[2] = abs(@m.xf.xcore.xgm_b.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xgm_b.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let aux[3] = abs(@m.xf.xcore.xgm_c.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xgm_c.xm7.msky130_fd_pr__pfet_01v8[vdsat])
let aux[4] = abs(@m.xf.xcore.xgm_d.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xgm_d.xm7.msky130_fd_pr__pfet_01v8[vdsat])

* replica tail copies: pair, CMFB and auxiliary reference tails, auxiliary injection
let replica = vector(4)
let replica[0] = @m.xf.xcore.xreplica.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xreplica.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let replica[1] = @m.xf.xcore.xreplica.xmcmt.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xreplica.xmcmt.msky130_fd_pr__nfet_01v8[vdsat]
let replica[2] = @m.xf.xcore.xreplica.xmauxt.msky130_fd_pr__nfet_01v8[vds] - @m.xf.xcore.xreplica.xmauxt.msky130_fd_pr__nfet_01v8[vdsat]
let replica[3] = abs(@m.xf.xcore.xreplica.xmauxi.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xf.xcore.xreplica.xmauxi.msky130_fd_pr__pfet_01v8[vdsat])

* A loop that failed to start leaves every tail off with a wide margin, so
* the figures are printed only when the weakest tail carries current.
let current = vector(4)
let current[0] = @m.xf.xcore.xgm_in.xm3.msky130_fd_pr__nfet_01v8[id]
let current[1] = abs(@m.xf.xcore.xgm_in.xm7.msky130_fd_pr__pfet_01v8[id])
let current[2] = @m.xf.xcore.xreplica.xmcmt.msky130_fd_pr__nfet_01v8[id]
let current[3] = abs(@m.xf.xcore.xreplica.xmauxi.msky130_fd_pr__pfet_01v8[id])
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
end
.endc
.end
