.subckt gilbert_core vdd vss rfp rfn lop lon vtail vbp ifp ifn

* tail sink
* 15 reference fingers give 16 uA because the tail drain sits 0.17 V above the diode
xtail tail vtail vss vss sg13_lv_nmos w=60u l=4u ng=15

* degeneration, 281 ohm per side at tt, n*gm*Rs 0.08
xrdegp srcp tail vss rhigh w=6u l=1.11u b=0
xrdegn srcn tail vss rhigh w=6u l=1.11u b=0

* input pair
* gm/ID 29 at 8 uA, W*L 100 um2 for 1/f noise and matching
xinp mixp rfp srcp vss sg13_lv_nmos w=100u l=1u ng=10
xinn mixn rfn srcn vss sg13_lv_nmos w=100u l=1u ng=10

* switching quad
* gm/ID 12 at 4.3 uA, trades source-node impedance against ss headroom
xquadpp ifn lop mixp vss sg13_lv_nmos w=1.2u l=1u ng=1
xquadpn ifp lon mixp vss sg13_lv_nmos w=1.2u l=1u ng=1
xquadnp ifp lop mixn vss sg13_lv_nmos w=1.2u l=1u ng=1
xquadnn ifn lon mixn vss sg13_lv_nmos w=1.2u l=1u ng=1

* bleed sources
* four reference widths, 3.8 uA each (47% of the pair current) at the mix node voltage
xbleedp mixp vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4
xbleedn mixn vbp vdd vdd sg13_lv_pmos w=32u l=4u ng=4

.ends gilbert_core
