gm/ID sweep of sky130_fd_pr__pfet_01v8, tt, 27 C
* ----------------------------------------------------------------------------
* pfet_01v8.sp  gm/ID sweep of pfet_01v8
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

vsd1  supply  d1      0.6
vsd2  supply  d2      0.6

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

xm1   d1 g1 supply supply  sky130_fd_pr__pfet_01v8  l=0.15  w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}
xm2   d2 g2 supply supply  sky130_fd_pr__pfet_01v8  l=0.5   w={width}  nf=1
+     ad={width*diffusion}  as={width*diffusion}  pd={2*(width+diffusion)}  ps={2*(width+diffusion)}

* ----------------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point against Vsg
save i(vg1) i(vg2)
save @m.xm1.msky130_fd_pr__pfet_01v8[id] @m.xm1.msky130_fd_pr__pfet_01v8[gm] @m.xm1.msky130_fd_pr__pfet_01v8[gds] @m.xm1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xm2.msky130_fd_pr__pfet_01v8[id] @m.xm2.msky130_fd_pr__pfet_01v8[gm] @m.xm2.msky130_fd_pr__pfet_01v8[gds] @m.xm2.msky130_fd_pr__pfet_01v8[vdsat]
dc vsg 0 1.8 0.025

wrdata pfet_01v8_m1.txt @m.xm1.msky130_fd_pr__pfet_01v8[id] @m.xm1.msky130_fd_pr__pfet_01v8[gm] @m.xm1.msky130_fd_pr__pfet_01v8[gds] @m.xm1.msky130_fd_pr__pfet_01v8[vdsat]
wrdata pfet_01v8_m2.txt @m.xm2.msky130_fd_pr__pfet_01v8[id] @m.xm2.msky130_fd_pr__pfet_01v8[gm] @m.xm2.msky130_fd_pr__pfet_01v8[gds] @m.xm2.msky130_fd_pr__pfet_01v8[vdsat]

* geometry as the model sees it
print @m.xm1.msky130_fd_pr__pfet_01v8[l] @m.xm1.msky130_fd_pr__pfet_01v8[w]
print @m.xm2.msky130_fd_pr__pfet_01v8[l] @m.xm2.msky130_fd_pr__pfet_01v8[w]

* The model's [cgg] is the intrinsic part only and misses the overlap and
* fringe capacitance, which is 10 to 20 % of Cgg at L = 0.15 um. The total
* gate capacitance is taken from a 1 MHz AC run at every gate bias instead.
set appendwrite
let vgrid = vector(73)*0.025
foreach vg $&vgrid
  alter @vsg[dc] = $vg
  ac lin 1 1meg 1meg
  wrdata pfet_01v8_cgg.txt i(vg1) i(vg2)
  destroy
end
.endc

.end
