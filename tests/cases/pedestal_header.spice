* ---------------------------------------------------------------------------
* pedestal_header.spice : supply, temperature and stand-in devices
* ---------------------------------------------------------------------------

* The copies of the pedestal bench take the kit's device names. These
* stand-ins are BSIM4 devices of given oxide thickness and overlap
* capacitance, so that a run needs no kit and its hand values are known.

.param vdd=1.8
.temp 27

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w={w*1e-6} l={l*1e-6} nf={nf}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=1 nf=1
msky130_fd_pr__pfet_01v8_hvt d g s b standin_pmos w={w*1e-6} l={l*1e-6} nf={nf}
.ends sky130_fd_pr__pfet_01v8_hvt

.model standin_nmos nmos level=54 toxe=4e-9 toxp=4e-9 toxm=4e-9 cgdo=2.5e-10 cgso=2.5e-10 vth0=0.5
.model standin_pmos pmos level=54 toxe=4e-9 toxp=4e-9 toxm=4e-9 cgdo=1e-10 cgso=1e-10 vth0=-0.5
