.subckt ct_feed ct vcc
l1 ct n1 1n
r1 n1 q1 1.167 tc1=3.8e-3       ; TopMetal2, 10 um by 1060 um
ra q1 vcc 13.66
la q1 vcc 155.3p
.ends ct_feed
