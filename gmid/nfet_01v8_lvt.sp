gm/ID sweep of sky130_fd_pr__nfet_01v8_lvt, tt, 27 C
* ----------------------------------------------------------------------------
* nfet_01v8_lvt.sp  gm/ID sweep of nfet_01v8_lvt
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.param width=5
.param diffusion=0.29

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

vgs   gate  0     dc 0 ac 1

* gate ammeters
vg1   gate  g1    0
vg2   gate  g2    0
vg3   gate  g3    0

vd1   d1    0     0.6
vd2   d2    0     0.6
vd3   d3    0     0.6

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

xm1   d1 g1 0 0  sky130_fd_pr__nfet_01v8_lvt  l=0.15  w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm2   d2 g2 0 0  sky130_fd_pr__nfet_01v8_lvt  l=0.25  w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm3   d3 g3 0 0  sky130_fd_pr__nfet_01v8_lvt  l=0.5   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point against Vgs
save i(vg1) i(vg2) i(vg3)
save @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
dc vgs 0 1.8 0.025

wrdata nfet_01v8_lvt_m1.txt @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata nfet_01v8_lvt_m2.txt @m.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata nfet_01v8_lvt_m3.txt @m.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* geometry as the model sees it
print @m.xm1.msky130_fd_pr__nfet_01v8_lvt[l] @m.xm1.msky130_fd_pr__nfet_01v8_lvt[w]
print @m.xm2.msky130_fd_pr__nfet_01v8_lvt[l] @m.xm2.msky130_fd_pr__nfet_01v8_lvt[w]
print @m.xm3.msky130_fd_pr__nfet_01v8_lvt[l] @m.xm3.msky130_fd_pr__nfet_01v8_lvt[w]

* The model's [cgg] is the intrinsic part only and misses the overlap and
* fringe capacitance, which is 35 to 60 % of Cgg at L = 0.15 um. The total
* gate capacitance is taken from a 1 MHz AC run at every gate bias instead.
set appendwrite
let vgrid = vector(73)*0.025
foreach vg $&vgrid
  alter @vgs[dc] = $vg
  ac lin 1 1meg 1meg
  wrdata nfet_01v8_lvt_cgg.txt i(vg1) i(vg2) i(vg3)
  destroy
end
.endc

.end
