.subckt ct_feed ct vcc
l1 ct n1 1n
r1 n1 vcc 0.5
.ends ct_feed
