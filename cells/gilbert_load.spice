.subckt gilbert_load vdd vss ifp ifn

* loads, 48 kohm each
* four series segments per side so that the two loads can be interleaved in layout
xrp1 vdd loadp1 vss rhigh w=2u l=16.86u b=0
xrp2 loadp1 loadp2 vss rhigh w=2u l=16.86u b=0
xrp3 loadp2 loadp3 vss rhigh w=2u l=16.86u b=0
xrp4 loadp3 ifp vss rhigh w=2u l=16.86u b=0
xrn1 vdd loadn1 vss rhigh w=2u l=16.86u b=0
xrn2 loadn1 loadn2 vss rhigh w=2u l=16.86u b=0
xrn3 loadn2 loadn3 vss rhigh w=2u l=16.86u b=0
xrn4 loadn3 ifn vss rhigh w=2u l=16.86u b=0

* estimated wire loads at the segment joints
* The strips lie in the order p n n p p n n p at a 3 um pitch, so a joint spans
* one pitch (4 um of Metal1 with the contact heads) or three (10 um).
cwire_loadp1 loadp1 vss 1.5f
cwire_loadp2 loadp2 vss 1f
cwire_loadp3 loadp3 vss 1.5f
cwire_loadn1 loadn1 vss 1f
cwire_loadn2 loadn2 vss 1.5f
cwire_loadn3 loadn3 vss 1f

* if pole, 3.35 pF across the outputs, 380 kHz with 2 pF per side
* two halves in opposite orientation keep the plate parasitics equal on ifp and ifn
xcifp ifp ifn cap_cmim w=33.4u l=33.4u
xcifn ifn ifp cap_cmim w=33.4u l=33.4u

.ends gilbert_load
