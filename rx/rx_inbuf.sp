* rx_inbuf: placeholder, not yet designed
.subckt rx_inbuf INP INN OUTP OUTN IB VDD VSS
.ends rx_inbuf
