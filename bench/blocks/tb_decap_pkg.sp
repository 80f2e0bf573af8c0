tb_decap_pkg: the die's supply impedance through the package with the five decap units, against their direct part alone
* What it runs, at the corner signoff gives: the board source {vdd} through bench/parts/package.sp (a bench
* part) to the die, as the model bench's droop deck has it, twice:
*  - xpa: the die's decoupling as in giquart_afe, five decap units;
*  - xpb: the same five units' direct part alone (the NMOS gate array and the two MIM plates of each unit, five
*    times over, built here from the same kit devices: nfet_01v8 w=5 l=5 m=420 and ten cap_mim_m3_1 30 x 30 um),
*    with no damped part: the decoupling the unit would be without its resistor and damped capacitance.
* Each die is an AC current of 1 A from VDD to VSS (and no DC current); .ac from 10 MHz to 1 GHz.
* Printed: zdie_peak_ohm and zdie_peak_mhz (the largest |V(VDD) - V(VSS)| over 50 MHz to 1 GHz and where it
* lies) for the design, zdie_nodamp_peak_ohm and zdie_nodamp_peak_mhz for the direct part alone.
.include bench/parts/package.sp

Vba vba 0 {vdd}
Xpa vba vda vsa package
Xdc0 vda vsa decap
Xdc1 vda vsa decap
Xdc2 vda vsa decap
Xdc3 vda vsa decap
Xdc4 vda vsa decap
Ia vda vsa DC 0 AC 1

Vbb vbb 0 {vdd}
Xpb vbb vdb vsb package
XMCb vsb vdb vsb vsb sky130_fd_pr__nfet_01v8 w=5 l=5 m=420 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCb0 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb1 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb2 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb3 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb4 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb5 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb6 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb7 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb8 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCb9 vdb vsb sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Ib vdb vsb DC 0 AC 1

.control
set noaskquit
ac dec 200 1e7 1e9
let za = abs(v(vda) - v(vsa))
let zb = abs(v(vdb) - v(vsb))
meas ac zdie_peak_ohm max za from=5e7 to=1e9
meas ac zdie_nodamp_peak_ohm max zb from=5e7 to=1e9
meas ac fpa max_at za from=5e7 to=1e9
meas ac fpb max_at zb from=5e7 to=1e9
let zdie_peak_mhz = fpa/1e6
let zdie_nodamp_peak_mhz = fpb/1e6
print zdie_peak_ohm zdie_peak_mhz zdie_nodamp_peak_ohm zdie_nodamp_peak_mhz
.endc
.end
