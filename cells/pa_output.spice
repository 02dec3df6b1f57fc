.subckt pa_output b_p b_n e_p e_n c_p c_n vb vcas isense gnd

* CE UNITS, P SIDE
xqp1 m_p b_p ep1 gnd npn13G2 Nx=1
xrep1 ep1 e_p gnd rppd w=2u l=2u b=0 m=1
xcep1 e_p ep1 cap_cmim w=25u l=25u m=1
xqp2 m_p b_p ep2 gnd npn13G2 Nx=1
xrep2 ep2 e_p gnd rppd w=2u l=2u b=0 m=1
xcep2 e_p ep2 cap_cmim w=25u l=25u m=1
xqp3 m_p b_p ep3 gnd npn13G2 Nx=1
xrep3 ep3 e_p gnd rppd w=2u l=2u b=0 m=1
xcep3 e_p ep3 cap_cmim w=25u l=25u m=1
xqp4 m_p b_p ep4 gnd npn13G2 Nx=1
xrep4 ep4 e_p gnd rppd w=2u l=2u b=0 m=1
xcep4 e_p ep4 cap_cmim w=25u l=25u m=1
xqp5 m_p b_p ep5 gnd npn13G2 Nx=1
xrep5 ep5 e_p gnd rppd w=2u l=2u b=0 m=1
xcep5 e_p ep5 cap_cmim w=25u l=25u m=1
xqp6 m_p b_p ep6 gnd npn13G2 Nx=1
xrep6 ep6 e_p gnd rppd w=2u l=2u b=0 m=1
xcep6 e_p ep6 cap_cmim w=25u l=25u m=1
xqp7 m_p b_p ep7 gnd npn13G2 Nx=1
xrep7 ep7 e_p gnd rppd w=2u l=2u b=0 m=1
xcep7 e_p ep7 cap_cmim w=25u l=25u m=1
xqp8 m_p b_p ep8 gnd npn13G2 Nx=1
xrep8 ep8 e_p gnd rppd w=2u l=2u b=0 m=1
xcep8 e_p ep8 cap_cmim w=25u l=25u m=1
xqp9 m_p b_p ep9 gnd npn13G2 Nx=1
xrep9 ep9 e_p gnd rppd w=2u l=2u b=0 m=1
xcep9 e_p ep9 cap_cmim w=25u l=25u m=1
xqp10 m_p b_p ep10 gnd npn13G2 Nx=1
xrep10 ep10 e_p gnd rppd w=2u l=2u b=0 m=1
xcep10 e_p ep10 cap_cmim w=25u l=25u m=1
xqp11 m_p b_p ep11 gnd npn13G2 Nx=1
xrep11 ep11 e_p gnd rppd w=2u l=2u b=0 m=1
xcep11 e_p ep11 cap_cmim w=25u l=25u m=1
xqp12 m_p b_p ep12 gnd npn13G2 Nx=1
xrep12 ep12 e_p gnd rppd w=2u l=2u b=0 m=1
xcep12 e_p ep12 cap_cmim w=25u l=25u m=1

* CASCODE UNITS, P SIDE
xkp1 c_p vcas m_p gnd npn13G2 Nx=1
xkp2 c_p vcas m_p gnd npn13G2 Nx=1
xkp3 c_p vcas m_p gnd npn13G2 Nx=1
xkp4 c_p vcas m_p gnd npn13G2 Nx=1
xkp5 c_p vcas m_p gnd npn13G2 Nx=1
xkp6 c_p vcas m_p gnd npn13G2 Nx=1
xkp7 c_p vcas m_p gnd npn13G2 Nx=1
xkp8 c_p vcas m_p gnd npn13G2 Nx=1
xkp9 c_p vcas m_p gnd npn13G2 Nx=1
xkp10 c_p vcas m_p gnd npn13G2 Nx=1
xkp11 c_p vcas m_p gnd npn13G2 Nx=1
xkp12 c_p vcas m_p gnd npn13G2 Nx=1

* CE UNITS, N SIDE
xqn1 m_n b_n en1 gnd npn13G2 Nx=1
xren1 en1 e_n gnd rppd w=2u l=2u b=0 m=1
xcen1 e_n en1 cap_cmim w=25u l=25u m=1
xqn2 m_n b_n en2 gnd npn13G2 Nx=1
xren2 en2 e_n gnd rppd w=2u l=2u b=0 m=1
xcen2 e_n en2 cap_cmim w=25u l=25u m=1
xqn3 m_n b_n en3 gnd npn13G2 Nx=1
xren3 en3 e_n gnd rppd w=2u l=2u b=0 m=1
xcen3 e_n en3 cap_cmim w=25u l=25u m=1
xqn4 m_n b_n en4 gnd npn13G2 Nx=1
xren4 en4 e_n gnd rppd w=2u l=2u b=0 m=1
xcen4 e_n en4 cap_cmim w=25u l=25u m=1
xqn5 m_n b_n en5 gnd npn13G2 Nx=1
xren5 en5 e_n gnd rppd w=2u l=2u b=0 m=1
xcen5 e_n en5 cap_cmim w=25u l=25u m=1
xqn6 m_n b_n en6 gnd npn13G2 Nx=1
xren6 en6 e_n gnd rppd w=2u l=2u b=0 m=1
xcen6 e_n en6 cap_cmim w=25u l=25u m=1
xqn7 m_n b_n en7 gnd npn13G2 Nx=1
xren7 en7 e_n gnd rppd w=2u l=2u b=0 m=1
xcen7 e_n en7 cap_cmim w=25u l=25u m=1
xqn8 m_n b_n en8 gnd npn13G2 Nx=1
xren8 en8 e_n gnd rppd w=2u l=2u b=0 m=1
xcen8 e_n en8 cap_cmim w=25u l=25u m=1
xqn9 m_n b_n en9 gnd npn13G2 Nx=1
xren9 en9 e_n gnd rppd w=2u l=2u b=0 m=1
xcen9 e_n en9 cap_cmim w=25u l=25u m=1
xqn10 m_n b_n en10 gnd npn13G2 Nx=1
xren10 en10 e_n gnd rppd w=2u l=2u b=0 m=1
xcen10 e_n en10 cap_cmim w=25u l=25u m=1
xqn11 m_n b_n en11 gnd npn13G2 Nx=1
xren11 en11 e_n gnd rppd w=2u l=2u b=0 m=1
xcen11 e_n en11 cap_cmim w=25u l=25u m=1
xqn12 m_n b_n en12 gnd npn13G2 Nx=1
xren12 en12 e_n gnd rppd w=2u l=2u b=0 m=1
xcen12 e_n en12 cap_cmim w=25u l=25u m=1

* CASCODE UNITS, N SIDE
xkn1 c_n vcas m_n gnd npn13G2 Nx=1
xkn2 c_n vcas m_n gnd npn13G2 Nx=1
xkn3 c_n vcas m_n gnd npn13G2 Nx=1
xkn4 c_n vcas m_n gnd npn13G2 Nx=1
xkn5 c_n vcas m_n gnd npn13G2 Nx=1
xkn6 c_n vcas m_n gnd npn13G2 Nx=1
xkn7 c_n vcas m_n gnd npn13G2 Nx=1
xkn8 c_n vcas m_n gnd npn13G2 Nx=1
xkn9 c_n vcas m_n gnd npn13G2 Nx=1
xkn10 c_n vcas m_n gnd npn13G2 Nx=1
xkn11 c_n vcas m_n gnd npn13G2 Nx=1
xkn12 c_n vcas m_n gnd npn13G2 Nx=1

* NEUTRALISATION
xcnp b_p m_n cap_cmim w=2.6u l=2.6u m=1
xcnn b_n m_p cap_cmim w=2.6u l=2.6u m=1

* CASCODE BASE DECOUPLING
xccas vcas gnd cap_cmim w=30u l=30u m=1

* REPLICA
xqr1 mr1 vb er1 gnd npn13G2 Nx=1
xrr1 er1 gnd gnd rppd w=2u l=2u b=0 m=1
xkr1 isense vcas mr1 gnd npn13G2 Nx=1
xqr2 mr2 vb er2 gnd npn13G2 Nx=1
xrr2 er2 gnd gnd rppd w=2u l=2u b=0 m=1
xkr2 isense vcas mr2 gnd npn13G2 Nx=1
xqr3 mr3 vb er3 gnd npn13G2 Nx=1
xrr3 er3 gnd gnd rppd w=2u l=2u b=0 m=1
xkr3 isense vcas mr3 gnd npn13G2 Nx=1
xqr4 mr4 vb er4 gnd npn13G2 Nx=1
xrr4 er4 gnd gnd rppd w=2u l=2u b=0 m=1
xkr4 isense vcas mr4 gnd npn13G2 Nx=1

.ends pa_output
