* ibias_src: the bench's bias current into IBIAS from a real source (a bench part, not IP).
* An ideal current i flows from node 0 into IBIAS, with rp and cp across the source (IBIAS to node 0).
* Compliance error: rp takes V(IBIAS)/rp of the current back to node 0, so IBIAS receives
* i - V(IBIAS)/rp. With the bias diode (nfet_01v8 w=4 l=0.5) near 0.6 to 0.8 V at 50 uA, rp = 200 kohm
* (the project's interface page) loses 3 to 4 uA (6 to 8 %); rp = 1 Meg would lose 0.6 to 0.8 uA
* (1.2 to 1.6 %). The block's own mirrors see whatever IBIAS receives; a bench that needs the exact value
* measures the current in the diode. cp (1 pF) gives the source a real edge at start-up.
.subckt ibias_src IBIAS i=50u rp=200k cp=1p
* I n+ n- value: the current flows from n+ through the source to n-, so n- = IBIAS receives it.
Ib 0 IBIAS DC {i}
Rb IBIAS 0 {rp}
Cb IBIAS 0 {cp}
.ends ibias_src
