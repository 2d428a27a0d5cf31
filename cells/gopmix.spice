.include cal_sar.spice

.subckt gopmix vdd vss ibias rfp rfn lo clk en pd ifp ifn done

xbias vdd vss pd ibias vtail vbp bias
xcore vdd vss rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd vss ifp ifn gilbert_load
xlo vdd vss pd lo lop lon lo_buffer
xdac vdd vss vbp t0 t1 t2 t3 t4 t5 ifp ifn trim_dac
xcomparator vdd vss vtail busy ifp ifn strobe decision comparator
xsar vdd vss clk en pd lop decision t0 t1 t2 t3 t4 t5 strobe busy done cal_sar

* estimated wire loads, 0.15 fF per um of Metal2 over field
* inputs from the chip's generators, about 300 um to their first gate
cwire_lo lo vss 50f
cwire_clk clk vss 50f
cwire_en en vss 20f
* pd to the bias, the lo buffer and the logic, about 300 um
cwire_pd pd vss 50f
cwire_ibias ibias vss 30f
cwire_rfp rfp vss 20f
cwire_rfn rfn vss 20f

* if outputs across core, load, dac and comparator, 200 um
cwire_ifp ifp vss 30f
cwire_ifn ifn vss 30f

* lo buffer centred on the core's top edge, 70 um round to each of the core's
* side pins, so that lop and lon stay mirror images
cwire_lop lop vss 10.5f
cwire_lon lon vss 10.5f

* bias lines to the core, dac and comparator, 170 um
cwire_vtail vtail vss 25f
cwire_vbp vbp vss 25f

* logic to the analog blocks, 100 um each
cwire_strobe strobe vss 15f
cwire_busy busy vss 15f
cwire_decision decision vss 15f
cwire_t0 t0 vss 15f
cwire_t1 t1 vss 15f
cwire_t2 t2 vss 15f
cwire_t3 t3 vss 15f
cwire_t4 t4 vss 15f
cwire_t5 t5 vss 15f
.ends
