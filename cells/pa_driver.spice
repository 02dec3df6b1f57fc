.subckt pa_driver b_p b_n c_p c_n vb isense ct vcc_ct vcc test gnd

* CE UNITS, P SIDE
* Each unit's 300 ohm emitter resistor is bypassed through 0.94 pF and 31 ohm, which
* leaves some RF degeneration for linearity.
xqp1 c_p b_p ep1 gnd npn13G2 Nx=1
xrep1 ep1 gnd gnd rppd w=2u l=2u b=0 m=1
xcep1 ep1 dp1 cap_cmim w=25u l=25u m=1
xrdp1 dp1 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqp2 c_p b_p ep2 gnd npn13G2 Nx=1
xrep2 ep2 gnd gnd rppd w=2u l=2u b=0 m=1
xcep2 ep2 dp2 cap_cmim w=25u l=25u m=1
xrdp2 dp2 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqp3 c_p b_p ep3 gnd npn13G2 Nx=1
xrep3 ep3 gnd gnd rppd w=2u l=2u b=0 m=1
xcep3 ep3 dp3 cap_cmim w=25u l=25u m=1
xrdp3 dp3 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqp4 c_p b_p ep4 gnd npn13G2 Nx=1
xrep4 ep4 gnd gnd rppd w=2u l=2u b=0 m=1
xcep4 ep4 dp4 cap_cmim w=25u l=25u m=1
xrdp4 dp4 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqp5 c_p b_p ep5 gnd npn13G2 Nx=1
xrep5 ep5 gnd gnd rppd w=2u l=2u b=0 m=1
xcep5 ep5 dp5 cap_cmim w=25u l=25u m=1
xrdp5 dp5 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqp6 c_p b_p ep6 gnd npn13G2 Nx=1
xrep6 ep6 gnd gnd rppd w=2u l=2u b=0 m=1
xcep6 ep6 dp6 cap_cmim w=25u l=25u m=1
xrdp6 dp6 gnd gnd rsil w=0.5u l=1u b=0 m=1

* CE UNITS, N SIDE
xqn1 c_n b_n en1 gnd npn13G2 Nx=1
xren1 en1 gnd gnd rppd w=2u l=2u b=0 m=1
xcen1 en1 dn1 cap_cmim w=25u l=25u m=1
xrdn1 dn1 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqn2 c_n b_n en2 gnd npn13G2 Nx=1
xren2 en2 gnd gnd rppd w=2u l=2u b=0 m=1
xcen2 en2 dn2 cap_cmim w=25u l=25u m=1
xrdn2 dn2 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqn3 c_n b_n en3 gnd npn13G2 Nx=1
xren3 en3 gnd gnd rppd w=2u l=2u b=0 m=1
xcen3 en3 dn3 cap_cmim w=25u l=25u m=1
xrdn3 dn3 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqn4 c_n b_n en4 gnd npn13G2 Nx=1
xren4 en4 gnd gnd rppd w=2u l=2u b=0 m=1
xcen4 en4 dn4 cap_cmim w=25u l=25u m=1
xrdn4 dn4 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqn5 c_n b_n en5 gnd npn13G2 Nx=1
xren5 en5 gnd gnd rppd w=2u l=2u b=0 m=1
xcen5 en5 dn5 cap_cmim w=25u l=25u m=1
xrdn5 dn5 gnd gnd rsil w=0.5u l=1u b=0 m=1
xqn6 c_n b_n en6 gnd npn13G2 Nx=1
xren6 en6 gnd gnd rppd w=2u l=2u b=0 m=1
xcen6 en6 dn6 cap_cmim w=25u l=25u m=1
xrdn6 dn6 gnd gnd rsil w=0.5u l=1u b=0 m=1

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

* CENTRE-TAP FEED
* In test the collectors are fed through Rs/3 from the same rppd unit as Rs, so they sit
* as far below vcc as the replica collectors on isense at every current. The PMOS
* shorts it whenever test is low.
xrct vcc_ct ct gnd rppd w=4u l=20u b=0 m=15     ; 87 ohm
xmct ct gct vcc_ct vcc_ct sg13_lv_pmos w=740u l=0.13u ng=74 as=130p ad=125.8p ps=50.67u pd=25.16u ; 20 to 30 mV at the quiescent current in TX

* gate drive
* The divider holds the gate 0.94 to 1.18 V below vcc, within the 1.32 V rule from
* 2.375 to 2.625 V and -40 to 85 C. Its clamp point falls as the chip warms, so a 2:1
* divider reached 1.317 V at 2.625 V and 85 C. In test the npn switch opens and the
* gate rises to vcc. The switch is kept out of saturation by the diode pair on its base,
* because a saturated one stopped the first timepoint of the RF transients.
xrgt vcc gct gnd rppd w=0.5u l=69.3u b=0 m=1    ; 36k
xrgb gct xct gnd rppd w=0.5u l=45.6u b=0 m=1    ; 24k
xqgs xct bct gnd gnd npn13G2 Nx=1
xqgd yct yct bct gnd npn13G2 Nx=1               ; base diode
xqgc xct yct yct gnd npn13G2 Nx=1               ; base-collector junction clamps xct
xrgs bct gnd gnd rhigh w=0.5u l=73u b=0 m=1     ; 200k, holds the base when off
xrpu vcc yct gnd rppd w=0.5u l=77u b=0 m=1      ; 40k, base drive outside test
* The inverter saturates in test. Its base, fed through 40k with only junction
* capacitance on it, made the trapezoidal rule of the top bench stall at an input edge,
* so it carries 40 fF.
xqinv yct tct gnd gnd npn13G2 Nx=1
xrbt test tct gnd rppd w=0.5u l=77u b=0 m=1
xctct tct gnd cap_cmim w=5u l=5u m=1

* WIRE LOADS
xwct ct gnd cparasitic c=20f
xwcp c_p gnd cparasitic c=4f
xwcn c_n gnd cparasitic c=4f
xwbp b_p gnd cparasitic c=3f
xwbn b_n gnd cparasitic c=3f
.ends pa_driver
