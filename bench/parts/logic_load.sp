* logic_load: the logic's input at each giquart_afe output (bench part, not IP).
* Stands in for one sky130_fd_sc_hd D-flip-flop data or clock input: the gates of a 0.64/0.15 PMOS and a
* 0.42/0.15 NMOS (about 2 fF), with the wire to the logic's edge already in giquart_afe.
.subckt logic_load A VDD VSS
Xp y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
Xn y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends logic_load
