.subckt div2 ckp ckn qp qn vb vdd vss
* slave output fed back crossed to the master input
xmaster qn qp ckp ckn mp mn vb vdd vss latch
xslave mp mn ckn ckp qp qn vb vdd vss latch
.ends
