* rx_term: placeholder, not yet designed
.subckt rx_term RXP RXN VTT VSS
.ends rx_term
