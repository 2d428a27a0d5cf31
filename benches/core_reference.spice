* bias, core and load at the corner's own operating point, for the block benches
* The sensor is muted through its 10 kOhm and the next stage loads the outputs.
* An instance must follow the device under test in the deck, so that the device
* keeps its mismatch draws. load is the top of the load resistors, for an ammeter.
.subckt core_reference vdd load lop lon ifp ifn cm vbp
ibench vdd ibias 1u
xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload load 0 ifp ifn gilbert_load
cnextp ifp 0 2p
cnextn ifn 0 2p
vsensor sensor 0 0.65
rrfp sensor rfp 10k
rrfn sensor rfn 10k
bcm cm 0 v = (v(ifp) + v(ifn)) / 2
.ends core_reference

* the same with the dac's own current at code 100000, which lifts the common mode by 7 to 10 mV
.subckt core_reference_trimmed vdd load lop lon ifp ifn cm
xreference vdd load lop lon ifp ifn cm vbp core_reference
xdac vdd 0 vbp 0 0 0 0 0 vdd ifp ifn trim_dac
.ends core_reference_trimmed
