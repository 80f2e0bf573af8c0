* decap: one unit of on-die supply decoupling, VDD to VSS, kit capacitors and a kit resistor only.
* Topology: two parts in parallel from VDD to VSS.
*  - Direct part: NMOS gate capacitance (gate on VDD; source, drain and body on VSS, so the channel is inverted
*    at any supply near 1.8 V) with two MIM plates over it on metal 3. It holds the die's own switching current
*    (the 500 MHz clock and its harmonics) at a low impedance.
*  - Damped part: the same kind of NMOS gate capacitance with four MIM plates over it, on the node dmp, which
*    reaches VDD through one poly resistor XRD. No DC current flows in XRD (dmp sits at VDD), so the damping
*    costs no supply energy; at the package resonances (about 110 to 240 MHz) the resistor dissipates the
*    ring's energy.
* Why a damped part (bench/parts/package.sp, the die loop of about 5 nH with the package planes' 1 nF behind
* it): with the direct capacitance alone the die's supply has a lightly damped resonance, the die loop
* against the on-die capacitance. Bench tb_decap_pkg (.ac of the package with a 1 A AC current from the die,
* schematic, 2026-12-21, runs build/co/decap_tt, decap_slow, decap_fast): five units' direct part alone
* peak at 119.1 / 117.8 / 122.3 ohm at 237 / 237 / 240 MHz (tt / slow / fast); the five units as they are
* (twice the direct capacitance behind 5 ohm in total, near the die loop's characteristic impedance,
* sqrt(5 nH / 100 pF) = 7 ohm) peak at 11.5 / 10.6 / 12.6 ohm at 110 / 112 / 107 MHz.
* Sizes and why:
*  - XMC: sky130_fd_pr__nfet_01v8 w=5 l=5 m=84: 2100 um^2 of thin gate oxide, about 16.4 pF in inversion.
*    The gate cap is voltage dependent (it falls off below about 0.6 V on VDD, far below the supply's
*    1.71..1.89 V, where it is flat). L = 5 um keeps the finger count moderate.
*  - XC1, XC2: sky130_fd_pr__cap_mim_m3_1 w=30 l=30, (30.15 um)^2 x 2 fF/um^2 = 1.82 pF each, linear,
*    stacked over the MOS array. Direct part 20.2 pF at tt.
*  - XMD: the same device, m=168 (4200 um^2, about 32.8 pF), and XC3..XC6, four MIM plates 30 x 30 um
*    (7.3 pF) over it: the damped part, 40 pF at tt, twice the direct part. Twice was chosen, when the unit was
*    sized, from a sweep of the package with ideal stand-ins for the direct and damped parts and their series
*    resistance (its runs were not kept, so its figures are not quoted here): the ring of the die supply under
*    the neighbours' steps fell with more damped capacitance, at three times the area per unit for twice the
*    direct part, and the optimum in the series resistance was broad, so the resistor's +-20 % over the
*    corners does not matter (the damped peak above moves from 10.6 to 12.6 ohm over the corners).
*  - XRD: sky130_fd_pr__res_generic_po w=10 l=5.16: 48.2 ohm/sq x 5.16 / 9.944 = 25.0 ohm at tt (this kit's
*    model adds no head resistance to res_generic_po), 5.0 ohm for five units in parallel. w = 10 um carries
*    the ring's current (under 1 mA a unit: some 25 mV across 25 ohm) at well under 0.5 mA per um of width.
* Bench figures (tb_rx_front, one unit on its own source, .ac, schematic, tt / slow / fast; runs
* build/co/front_tt, front_slow, front_fast, 2026-12-21): decap_pf, the
* capacitance at 10 MHz, 60.7 / 61.5 / 59.8 pF (the first cut's 20.2 / 20.5 / 20.0); decap_r130_ohm, the real
* part at 130 MHz, 10.3 / 12.5 / 8.7 ohm (the damping that the package's plane mode sees); decap_esr_ohm, the
* real part at 1 GHz, 2.06 / 1.71 / 2.34 ohm (the direct part holds the impedance there: 0.05 ohm and 7.9 ohm
* of reactance for it alone).
* The model bench's droop deck (bench/model/droop.sp, run by the lane bench's model step at tt, the die's
* mean current 5.98 mA from the model's own block runs; decap schematic; build/co/lane_vtt, 2026-12-21): the
* neighbours' step at 60 ns dips -24.0 mV and peaks +20.5 mV against the mean of 50 to 60 ns, the release at
* 110 ns -20.5 / +24.1 mV, and the ring about the mean from 60 to 200 ns 5.8 mV rms. The first dip is the
* package's own (its planes against the ball inductance, before the die's capacitance is reached through the
* 5 nH); the damping takes the ring that follows. Figures of the first cut (direct part alone) and of the
* lane's die supply and clocks once quoted here came from runs that were not kept, and are left out.
* Area: about 50 x 150 um (the direct MOS array of 84 fingers 5 x 5 um and the damped one of 168, with their
*  diffusion contacts; the 30 x 30 um MIM plates above them; the resistor beside them).
* Current: leakage only.
* The model's channel holds no gate or channel distribution (its series resistance is 0.05 ohm at 1 GHz for
* the direct part): a drawn unit will have more, in series with both parts, which moves the direct part
* towards the damped one and damps the package modes a little more, not less.
.subckt decap VDD VSS
XMC VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=84 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC1 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD VDD dmp sky130_fd_pr__res_generic_po w=10 l=5.16
XMD VSS dmp VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=5 m=168 ad=1.45 as=1.45 pd=10.58 ps=10.58
XC3 dmp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 dmp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 dmp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 dmp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends decap
