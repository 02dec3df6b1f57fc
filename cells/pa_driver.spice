.subckt pa_driver b_p b_n c_p c_n vb isense gnd

* CE UNITS, P SIDE
xqp1 c_p b_p ep1 gnd npn13G2 Nx=1
xrep1 ep1 gnd gnd rppd w=2u l=2u b=0 m=1
xqp2 c_p b_p ep2 gnd npn13G2 Nx=1
xrep2 ep2 gnd gnd rppd w=2u l=2u b=0 m=1
xqp3 c_p b_p ep3 gnd npn13G2 Nx=1
xrep3 ep3 gnd gnd rppd w=2u l=2u b=0 m=1
xqp4 c_p b_p ep4 gnd npn13G2 Nx=1
xrep4 ep4 gnd gnd rppd w=2u l=2u b=0 m=1
xqp5 c_p b_p ep5 gnd npn13G2 Nx=1
xrep5 ep5 gnd gnd rppd w=2u l=2u b=0 m=1
xqp6 c_p b_p ep6 gnd npn13G2 Nx=1
xrep6 ep6 gnd gnd rppd w=2u l=2u b=0 m=1

* CE UNITS, N SIDE
xqn1 c_n b_n en1 gnd npn13G2 Nx=1
xren1 en1 gnd gnd rppd w=2u l=2u b=0 m=1
xqn2 c_n b_n en2 gnd npn13G2 Nx=1
xren2 en2 gnd gnd rppd w=2u l=2u b=0 m=1
xqn3 c_n b_n en3 gnd npn13G2 Nx=1
xren3 en3 gnd gnd rppd w=2u l=2u b=0 m=1
xqn4 c_n b_n en4 gnd npn13G2 Nx=1
xren4 en4 gnd gnd rppd w=2u l=2u b=0 m=1
xqn5 c_n b_n en5 gnd npn13G2 Nx=1
xren5 en5 gnd gnd rppd w=2u l=2u b=0 m=1
xqn6 c_n b_n en6 gnd npn13G2 Nx=1
xren6 en6 gnd gnd rppd w=2u l=2u b=0 m=1

* EMITTER BYPASS
* Each emitter is bypassed to its twin on the other side, not to ground. The
* differential mode sees 0.94 pF and 31 ohm to its virtual ground, which leaves some RF
* degeneration for linearity, and the common mode keeps all 300 ohm. That holds the
* common-mode input resistance positive in the band, where the common-mode load of
* xfmr_is, fed back through Cbc and Cn, would otherwise make it negative.
xrdp1 ep1 dp1 gnd rsil w=0.5u l=1u b=0 m=1
xcd1 dp1 dn1 cap_cmim w=17.7u l=17.7u m=1
xrdn1 en1 dn1 gnd rsil w=0.5u l=1u b=0 m=1
xrdp2 ep2 dp2 gnd rsil w=0.5u l=1u b=0 m=1
xcd2 dp2 dn2 cap_cmim w=17.7u l=17.7u m=1
xrdn2 en2 dn2 gnd rsil w=0.5u l=1u b=0 m=1
xrdp3 ep3 dp3 gnd rsil w=0.5u l=1u b=0 m=1
xcd3 dp3 dn3 cap_cmim w=17.7u l=17.7u m=1
xrdn3 en3 dn3 gnd rsil w=0.5u l=1u b=0 m=1
xrdp4 ep4 dp4 gnd rsil w=0.5u l=1u b=0 m=1
xcd4 dp4 dn4 cap_cmim w=17.7u l=17.7u m=1
xrdn4 en4 dn4 gnd rsil w=0.5u l=1u b=0 m=1
xrdp5 ep5 dp5 gnd rsil w=0.5u l=1u b=0 m=1
xcd5 dp5 dn5 cap_cmim w=17.7u l=17.7u m=1
xrdn5 en5 dn5 gnd rsil w=0.5u l=1u b=0 m=1
xrdp6 ep6 dp6 gnd rsil w=0.5u l=1u b=0 m=1
xcd6 dp6 dn6 cap_cmim w=17.7u l=17.7u m=1
xrdn6 en6 dn6 gnd rsil w=0.5u l=1u b=0 m=1

* INPUT LOADING
* At Vce = vcc the avalanche current out of the bases makes the input resistance
* negative near 28 GHz. These 150 ohm resistors to vb restore it and share the DC base
* feed with the xfmr_in centre tap, whose own 20 ohm damps the common mode.
xrsp b_p vb gnd rppd w=10u l=5.5u b=0 m=1
xrsn b_n vb gnd rppd w=10u l=5.5u b=0 m=1

* NEUTRALISATION
xcnp b_p c_n cap_cmim w=2.1u l=2.1u m=1
xcnn b_n c_p cap_cmim w=2.1u l=2.1u m=1

* REPLICA
xqr1 isense vb er1 gnd npn13G2 Nx=1
xrr1 er1 gnd gnd rppd w=2u l=2u b=0 m=1
xqr2 isense vb er2 gnd npn13G2 Nx=1
xrr2 er2 gnd gnd rppd w=2u l=2u b=0 m=1
xqr3 isense vb er3 gnd npn13G2 Nx=1
xrr3 er3 gnd gnd rppd w=2u l=2u b=0 m=1
xqr4 isense vb er4 gnd npn13G2 Nx=1
xrr4 er4 gnd gnd rppd w=2u l=2u b=0 m=1

* WIRE LOADS
xwcp c_p gnd cparasitic c=4f
xwcn c_n gnd cparasitic c=4f
xwbp b_p gnd cparasitic c=3f
xwbn b_n gnd cparasitic c=3f
.ends pa_driver
