* The cells of bench wakeup
* q_term
.subckt q_term bb_qp bb_qn vcm vss
.ends
