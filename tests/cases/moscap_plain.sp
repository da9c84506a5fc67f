* moscap plain device: the nfet_01v8 of moscap_single.spice at 0.9 V gate-source

* header.spice, the corner, is written beside this deck by the test
.include header.spice

X1 0 gate 0 0 sky130_fd_pr__nfet_01v8 w=5 l=2
Vgate gate 0 0.9

.control
op
let plain_vgs = @m.x1.msky130_fd_pr__nfet_01v8[vgs]
let plain_vth = @m.x1.msky130_fd_pr__nfet_01v8[vth]
echo "plain_device $&plain_vgs $&plain_vth"
.endc
.end
