.subckt lo_buffer vdd vss pd lo lop lon

* estimated wire loads
* The two paths lie in mirrored rows with the input inverter between them, so a
* runs 6 um to both rows, b1 and b2 each 7 um along a row, and c1 and c2 2 um,
* which leaves c1, c2 and a at the 1 fF floor. Without the loads the inner nodes hold only the gates of minimum
* devices, time constants of a few ps, and some mixer runs stopped at an LO edge.
cwire_a a vss 1f
cwire_pd pd vss 1f
cwire_i0 i0 vss 1f
cwire_b1 b1 vss 1.05f
cwire_b2 b2 vss 1.05f
cwire_c1 c1 vss 1f
cwire_c2 c2 vss 1f

* input gate
* A nor of lo and pd, so that in power-down a rests low and the lo pin toggles
* only its own gates. lo's pmos is nearest the output, so the inner node i0
* holds still while the lo runs. The series pmos are 0.8u, where the delays
* from the lo's two edges to lop and lon match within 0.05 ns at tt (0.15 ns
* at 1.2u, 0.28 ns at 2u). The 1 kOhm source sees about 2 fF.
xi0pd i0 pd vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xi0p a lo i0 vdd sg13_lv_pmos w=0.8u l=0.13u
xi0n a lo vss vss sg13_lv_nmos w=0.3u l=0.13u
* pd's nmos as the lo's, since it only holds a low in power-down
xi0npd a pd vss vss sg13_lv_nmos w=0.3u l=0.13u

* splitter
* The transmission gate passes a with about the delay of the inverter, so b1
* and b2 switch together in antiphase. No keeper joins them: a weak
* cross-coupled pair here fought both drivers at every edge, which doubled the
* output skew and added current, and its flip inside one time step is where
* mixer runs stopped at LO edges.
xi1p b1 a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xi1n b1 a vss vss sg13_lv_nmos w=0.3u l=0.13u
xtgn a vdd b2 vss sg13_lv_nmos w=0.3u l=0.13u
xtgp a vss b2 vdd sg13_lv_pmos w=0.6u l=0.13u

* equal chains
* near minimum, each drives one output gate
xc1p c1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc1n c1 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc2p c2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xc2n c2 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* The output stages rise fast and fall slowly into the quad gates, so lop and
* lon cross near 0.74 vdd on both edges and all four quad devices conduct.
* Sized for 22 fF per output, of which two quad gates take 7 fF of charge per edge.
* The drawn core's own lop wiring (8.7 fF extracted) and the 10.5 fF wire to its
* edge bring the load to about 26 fF.
* pull-down 0.4u long, so the fall stays slower than the rise
xo1p lop c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo1n lop c1 vss vss sg13_lv_nmos w=0.15u l=0.4u
xo2p lon c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xo2n lon c2 vss vss sg13_lv_nmos w=0.15u l=0.4u
.ends
