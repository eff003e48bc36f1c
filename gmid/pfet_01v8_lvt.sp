gm/ID sweep of sky130_fd_pr__pfet_01v8_lvt, tt, 27 C
* ----------------------------------------------------------------------------
* pfet_01v8_lvt.sp  gm/ID sweep of pfet_01v8_lvt
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param width=5
.param diffusion=0.29

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

vdd   supply  0       1.8
vsg   supply  gate    dc 0 ac 1

* gate ammeters
vg1   gate    g1      0
vg2   gate    g2      0
vg3   gate    g3      0
vg4   gate    g4      0
vg5   gate    g5      0

vsd1  supply  d1      0.6
vsd2  supply  d2      0.6
vsd3  supply  d3      0.6
vsd4  supply  d4      0.6
vsd5  supply  d5      0.6

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

xm1   d1 g1 supply supply  sky130_fd_pr__pfet_01v8_lvt  l=0.35  w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm2   d2 g2 supply supply  sky130_fd_pr__pfet_01v8_lvt  l=0.5   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm3   d3 g3 supply supply  sky130_fd_pr__pfet_01v8_lvt  l=1.0   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm4   d4 g4 supply supply  sky130_fd_pr__pfet_01v8_lvt  l=2.0   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm5   d5 g5 supply supply  sky130_fd_pr__pfet_01v8_lvt  l=4.0   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point against Vsg
save i(vg1) i(vg2) i(vg3) i(vg4) i(vg5)
save @m.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xm4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vsg 0 1.8 0.025

wrdata pfet_01v8_lvt_m1.txt @m.xm1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata pfet_01v8_lvt_m2.txt @m.xm2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata pfet_01v8_lvt_m3.txt @m.xm3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata pfet_01v8_lvt_m4.txt @m.xm4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]
wrdata pfet_01v8_lvt_m5.txt @m.xm5.msky130_fd_pr__pfet_01v8_lvt[id] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* geometry as the model sees it
print @m.xm1.msky130_fd_pr__pfet_01v8_lvt[l] @m.xm1.msky130_fd_pr__pfet_01v8_lvt[w]
print @m.xm2.msky130_fd_pr__pfet_01v8_lvt[l] @m.xm2.msky130_fd_pr__pfet_01v8_lvt[w]
print @m.xm3.msky130_fd_pr__pfet_01v8_lvt[l] @m.xm3.msky130_fd_pr__pfet_01v8_lvt[w]
print @m.xm4.msky130_fd_pr__pfet_01v8_lvt[l] @m.xm4.msky130_fd_pr__pfet_01v8_lvt[w]
print @m.xm5.msky130_fd_pr__pfet_01v8_lvt[l] @m.xm5.msky130_fd_pr__pfet_01v8_lvt[w]

* The model's [cgg] is the intrinsic part only. This model carries almost no
* overlap capacitance, but the total gate capacitance is still taken from a
* 1 MHz AC run at every gate bias to match the other decks.
set appendwrite
let vgrid = vector(73)*0.025
foreach vg $&vgrid
  alter @vsg[dc] = $vg
  ac lin 1 1meg 1meg
  wrdata pfet_01v8_lvt_cgg.txt i(vg1) i(vg2) i(vg3) i(vg4) i(vg5)
  destroy
end
.endc

.end
