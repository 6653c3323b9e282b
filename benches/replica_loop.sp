* JUNCO replica_loop: G_M1*R, mirror and follower loops in place, and N of one main cell
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/lib/drive.sp
.include $ROOT/netlist/junco.spice
.include $ROOT/benches/lib/adc_load.sp

vdd     vdd    0   {vdd}
vdm     dm     0   0
ven     en     0   {vdd}
vauxen  auxen  0   {vdd}
xf      vinp vinn voutp voutn vcm ibias en auxen code3 code2 code1 code0 vdd 0
+       cmo1 cmo1 cmo2 cmo2 cmo3 cmo3 rcmo rcmo tailo tail emo emg auxd auxf vaux vbn vbp junco_core

* loop probe between the error amplifier output and the tail line
vprobe  tail   tailo dc 0 ac 0
iprobe  0      tailo dc 0 ac 0

* probe of the error amplifier's mirror-follower loop
vmprobe emg    emo  dc 0 ac 0
improbe 0      emo  dc 0 ac 0

* probe of the auxiliary mirror's follower loop on vaux
vfprobe auxf   auxd dc 0 ac 0
ifprobe 0      auxd dc 0 ac 0

* N of one main cell: a second bias chain drives one cell whose outputs
* are held at vcm
xref2   refd2  gref refsup refsup sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
vibias2 refd2  ibias2 0
xbias2  ibias2 en vbn2 vbp2 vdd 0 junco_bias
xrep2   vcm tail2 tail2 vaux2 rcm2 rcm2 emir2 emir2 auxd2 auxd2 vbn2 vbp2 en vdd 0 junco_replica
xcell   cellp celln holdp holdn vcm cellcm cellcm tail2 vaux2 vbn2 en auxen vdd 0 junco_ota
vcellp  cellp  vcm dc 0 ac 0.5
vcelln  celln  vcm dc 0 ac 0.5 180
vholdp  holdp  vcm 0
vholdn  holdn  vcm 0

* the degeneration resistor's value at this corner, from a copy of its halves
xrcopya rtop   rm1  0 sky130_fd_pr__res_high_po W=2.85 L=3.12 mult=1
xrcopyb rm1    rmid 0 sky130_fd_pr__res_high_po W=2.85 L=3.12 mult=1
xrcopyc rmid   rm2  0 sky130_fd_pr__res_high_po W=2.85 L=3.12 mult=1
xrcopyd rm2    0    0 sky130_fd_pr__res_high_po W=2.85 L=3.12 mult=1
vrcopy  rtop   0    0.1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

setplot const
let high = @vdd[dc]
let rdeg = 0
let gmain = 0
let id_dm = 0
let vg_dm = 0
let vs_dm = 0
let id_cm = 0
let vg_cm = 0
let vs_cm = 0
op
let const.rdeg = 0.1 / abs(i(vrcopy))

* G_M1 from the terminals of one main device
* The drain current of XM2 is read in vholdp, with its drain and bulk at AC
* ground, so i = gm*vg - (gm + gmb + gds)*vs. A differential and a
* common-mode run give two such equations, and the pair is solved for gm.
* Device names are not used because the extracted cell has none of them.
ac lin 1 1 1
let const.id_dm = -real(i(vholdp))
let const.vg_dm = real(v(celln))
let const.vs_dm = real(v(xcell.sb))
alter vcelln acphase = 0
ac lin 1 1 1
let const.id_cm = -real(i(vholdp))
let const.vg_cm = real(v(celln))
let const.vs_cm = real(v(xcell.sb))
alter vcelln acphase = 180
let const.gmain = (const.id_dm * const.vs_cm - const.id_cm * const.vs_dm) / (const.vg_dm * const.vs_cm - const.vg_cm * const.vs_dm)
let gm_main_ms = const.gmain * 1e3
echo "gm_main_ms = $&gm_main_ms"

* N = G_M1*R, with G_M1 half the gm of one main device
ac lin 1 1k 1k
let n_main = const.gmain / 2 * const.rdeg
echo "n_main = $&n_main"
let rdeg_kohm = const.rdeg / 1000
echo "r_degeneration_kohm = $&rdeg_kohm"
let gm_cell = mag(i(vholdp)) / mag(v(cellp) - v(celln)) * 1e3
echo "gm_cell_ms = $&gm_cell"

foreach code 0 15
  if $code = 15
    alter vc3 dc = $&high
    alter vc2 dc = $&high
    alter vc1 dc = $&high
    alter vc0 dc = $&high
  end
  alter vprobe ac = 1
  ac dec 20 100 10g
  wrdata tail_code{$code}_v.txt v(tailo) v(tail)
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 100 10g
  wrdata tail_code{$code}_i.txt i(vprobe)
  alter iprobe ac = 0
end

alter vmprobe ac = 1
ac dec 20 1k 10g
wrdata mirror_v.txt v(emo) v(emg)
alter vmprobe ac = 0
alter improbe ac = 1
ac dec 20 1k 10g
wrdata mirror_i.txt i(vmprobe)
alter improbe ac = 0

alter vfprobe ac = 1
ac dec 20 1k 10g
wrdata follower_v.txt v(auxd) v(auxf)
alter vfprobe ac = 0
alter ifprobe ac = 1
ac dec 20 1k 10g
wrdata follower_i.txt i(vfprobe)
alter ifprobe ac = 0
.endc
.end
