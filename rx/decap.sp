* decap: one unit of on-die supply decoupling, VDD to VSS, kit capacitors only.
* Topology: NMOS gate capacitance (gate on VDD; source, drain and body on VSS, so the channel is inverted at
* any supply near 1.8 V) with two MIM plates over it on metal 3, in parallel.
* Sizes and why:
*  - XMC: sky130_fd_pr__nfet_01v8 w=5 l=5 m=84: 2100 um^2 of thin gate oxide, about 16.4 pF in inversion.
*    The gate cap is voltage dependent (it falls off below about 0.6 V on VDD, far below the supply's
*    1.71..1.89 V, where it is flat). L = 5 um keeps the channel's series resistance low at GHz and the
*    finger count moderate.
*  - XC1, XC2: sky130_fd_pr__cap_mim_m3_1 w=30 l=30, (30.15 um)^2 x 2 fF/um^2 = 1.82 pF each, linear,
*    stacked over the MOS array.
* Total: 20.2 pF at tt, 20.5 at slow, 20.0 at fast (tb_rx_front decap_pf, from an .ac at 100 MHz on 1.8 V).
* Area: about 50 x 50 um (the MOS array of 84 fingers 5 x 5 um with its diffusion contacts; the 30 x 30 um
*  MIM plates sit above it).
* Current: leakage only.
* The model's series resistance (0.05 ohm at 1 GHz) holds no gate or channel distribution: a drawn unit will
* have more, which damps the package resonance more, not less.
.subckt decap VDD VSS
XMC VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=84 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends decap
