* fingerprint: saturation current of an NMOS 1 um / 0.15 um at VGS = VDS = vdd
* It moves with every process corner, supply and temperature, so it shows which corner a run used.
Vds d 0 {vdd}
Vgs g 0 {vdd}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
.control
op
let idsat = -i(vds)
print idsat
.endc
.end
