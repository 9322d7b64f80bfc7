sevmir fingers: one nf=8 pfet unit against eight repeated 50 um fingers and one wide device

* the three units at the same VSG and VSD
vs s 0 {vdd}
vg g 0 {vdd - 1.14}
vd d 0 0.6

* one instance with nf=8
vpn s sn 0
xnf d g sn sn sky130_fd_pr__pfet_01v8 w=400 l=1 nf=8 ad=116 as=116 pd=400.58 ps=400.58

* eight repeated fingers, each with its own mismatch draw
vpr s sr 0
xr1 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr2 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr3 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr4 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr5 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr6 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr7 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58
xr8 d g sr sr sky130_fd_pr__pfet_01v8 w=50 l=1 ad=14.5 as=14.5 pd=50.58 ps=50.58

* one 400 um finger
vpw s sw 0
xw d g sw sw sky130_fd_pr__pfet_01v8 w=400 l=1 ad=116 as=116 pd=400.58 ps=400.58

.control
set num_threads=1
op
let i_nf_ua = i(vpn) * 1e6
let i_rep_ua = i(vpr) * 1e6
let i_wide_ua = i(vpw) * 1e6
echo "i_nf_ua = $&i_nf_ua"
echo "i_rep_ua = $&i_rep_ua"
echo "i_wide_ua = $&i_wide_ua"
.endc

.end
