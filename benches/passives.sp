* unapa28 lumped passives, each winding alone: L and Q at 28 GHz, R at DC
.include "../passives/xfmr_in.spice"
.include "../passives/xfmr_is.spice"
.include "../passives/balun_out.spice"
.include "../passives/lambda4.spice"
.include "../passives/le_line.spice"
.include "../passives/ct_feed.spice"

* WINDINGS UNDER TEST
* Each winding is fed from a current source with its far end grounded, and every
* other winding is left open with one end on ground. The control block sets the winding
* capacitance to nearly nothing first, so the capacitive current through the open
* windings does not couple back.
iin_p 0 in_p dc 1m ac 1
xin_p in_p 0 fin_sp fin_sn 0 0 xfmr_in
iin_s 0 in_s dc 1m ac 1
xin_s fin_p2 0 in_s fin_sn2 0 0 xfmr_in
iis_p 0 is_p dc 1m ac 1
xis_p is_p fis_n 0 fis_sp fis_sn 0 0 xfmr_is
iis_s 0 is_s dc 1m ac 1
xis_s fis_p fis_n2 0 is_s fis_sn2 0 0 xfmr_is
ibal_p 0 bal_p dc 1m ac 1
xbal_p bal_p fbal_n 0 fbal_ant 0 balun_out
ibal_s 0 bal_s dc 1m ac 1
xbal_s fbal_p fbal_n2 0 bal_s 0 balun_out
il4 0 l4 dc 1m ac 1
xl4 l4 0 lambda4
ile 0 line dc 1m ac 1
xle line fle_n 0 le_line
ict 0 ct dc 1m ac 1
xct ct 0 ct_feed

.control
* winding capacitance out
alter c.xin_p.cw1 1e-24
alter c.xin_p.cw2 1e-24
alter c.xin_p.cg1 1e-24
alter c.xin_p.cg2 1e-24
alter c.xin_p.cg3 1e-24
alter c.xin_p.cg4 1e-24
alter c.xin_s.cw1 1e-24
alter c.xin_s.cw2 1e-24
alter c.xin_s.cg1 1e-24
alter c.xin_s.cg2 1e-24
alter c.xin_s.cg3 1e-24
alter c.xin_s.cg4 1e-24
alter c.xis_p.cw1 1e-24
alter c.xis_p.cw2 1e-24
alter c.xis_p.cg1 1e-24
alter c.xis_p.cg2 1e-24
alter c.xis_p.cg3 1e-24
alter c.xis_p.cg4 1e-24
alter c.xis_s.cw1 1e-24
alter c.xis_s.cw2 1e-24
alter c.xis_s.cg1 1e-24
alter c.xis_s.cg2 1e-24
alter c.xis_s.cg3 1e-24
alter c.xis_s.cg4 1e-24
alter c.xbal_p.cw1 1e-24
alter c.xbal_p.cw2 1e-24
alter c.xbal_p.cg1 1e-24
alter c.xbal_p.cg2 1e-24
alter c.xbal_p.cg3 1e-24
alter c.xbal_s.cw1 1e-24
alter c.xbal_s.cw2 1e-24
alter c.xbal_s.cg1 1e-24
alter c.xbal_s.cg2 1e-24
alter c.xbal_s.cg3 1e-24
alter c.xle.cp 1e-24
alter c.xle.cn 1e-24

op
let r_in_p = v(in_p) / 1e-3
set r_in_p = "$&r_in_p"
let r_in_s = v(in_s) / 1e-3
set r_in_s = "$&r_in_s"
let r_is_p = v(is_p) / 1e-3
set r_is_p = "$&r_is_p"
let r_is_s = v(is_s) / 1e-3
set r_is_s = "$&r_is_s"
let r_bal_p = v(bal_p) / 1e-3
set r_bal_p = "$&r_bal_p"
let r_bal_s = v(bal_s) / 1e-3
set r_bal_s = "$&r_bal_s"
let r_l4 = v(l4) / 1e-3
set r_l4 = "$&r_l4"
let r_line = v(line) / 1e-3
set r_line = "$&r_line"
let r_ct = v(ct) / 1e-3
set r_ct = "$&r_ct"

ac lin 1 28g 28g
let w = 2 * pi * 28e9
let z = v(in_p) / l.xin_p.lp1#branch
let l_in_p = imag(z) / w * 1e12
let q_in_p = imag(z) / real(z)
let z = v(in_s) / l.xin_s.ls1#branch
let l_in_s = imag(z) / w * 1e12
let q_in_s = imag(z) / real(z)
let z = v(is_p) / l.xis_p.lp1#branch
let l_is_p = imag(z) / w * 1e12
let q_is_p = imag(z) / real(z)
let z = v(is_s) / l.xis_s.ls1#branch
let l_is_s = imag(z) / w * 1e12
let q_is_s = imag(z) / real(z)
let z = v(bal_p) / l.xbal_p.lp1#branch
let l_bal_p = imag(z) / w * 1e12
let q_bal_p = imag(z) / real(z)
let z = v(bal_s) / l.xbal_s.ls1#branch
let l_bal_s = imag(z) / w * 1e12
let q_bal_s = imag(z) / real(z)
let z = v(l4) / l.xl4.l1#branch
let l_l4 = imag(z) / w * 1e12
let q_l4 = imag(z) / real(z)
let z = v(line) / l.xle.lp#branch
let l_line = imag(z) / w * 1e12
let q_line = imag(z) / real(z)
let z = v(ct) / l.xct.l1#branch
let l_ct = imag(z) / w * 1e12
let q_ct = imag(z) / real(z)

echo "part winding L_28GHz_pH Q_28GHz R_dc_ohm"
echo "xfmr_in primary_whole $&l_in_p $&q_in_p $r_in_p"
echo "xfmr_in secondary_half $&l_in_s $&q_in_s $r_in_s"
echo "xfmr_is primary_half $&l_is_p $&q_is_p $r_is_p"
echo "xfmr_is secondary_half $&l_is_s $&q_is_s $r_is_s"
echo "balun_out primary_half $&l_bal_p $&q_bal_p $r_bal_p"
echo "balun_out secondary_whole $&l_bal_s $&q_bal_s $r_bal_s"
echo "lambda4 series $&l_l4 $&q_l4 $r_l4"
echo "le_line each_side $&l_line $&q_line $r_line"
echo "ct_feed choke $&l_ct $&q_ct $r_ct"
quit
.endc
.end
