Gopmix operating point of every device, en low, code 100000, lo low

* the leaves as gopmix places them
* cal_sar is replaced by kit buffers at its en-low outputs, so that busy can be
* raised for a second operating point of the comparator.
xbias vdd 0 0 ibias vtail vbp bias
xcore vdd 0 rfp rfn lop lon vtail vbp ifp ifn gilbert_core
xload vdd 0 ifp ifn gilbert_load
xlo vdd 0 0 lo lop lon lo_buffer
xdac vdd 0 vbp t0 t1 t2 t3 t4 t5 ifp ifn trim_dac
xcomparator vdd 0 vtail busy ifp ifn strobe decision comparator

vdd vdd 0 {vdd}
.csparam supply = {vdd}

* logic outputs at en low
vlow low 0 0
vhigh high 0 {vdd}
vbusy busy_level 0 0
xt0 t0 low vdd 0 sg13g2_buf_1
xt1 t1 low vdd 0 sg13g2_buf_1
xt2 t2 low vdd 0 sg13g2_buf_1
xt3 t3 low vdd 0 sg13g2_buf_1
xt4 t4 low vdd 0 sg13g2_buf_1
xt5 t5 high vdd 0 sg13g2_buf_1
xstrobe strobe low vdd 0 sg13g2_buf_1
xbusy busy busy_level vdd 0 sg13g2_buf_1

* sensor muted, lo at the low level of the mixer bench's pulse
vcm cm 0 0.65
rsensorp cm rfp 10k
rsensorn cm rfn 10k
vlo lo_source 0 0
rlo lo_source lo 1k

* bench current from the mixer bench's pmos mirror
vmirror mirror_supply 0 {vdd}
imirror mirror_gate 0 1u
xmirror_in mirror_gate mirror_gate mirror_supply mirror_supply sg13_lv_pmos w=4u l=4u
xmirror_out ibias mirror_gate vdd vdd sg13_lv_pmos w=4u l=4u

.control
set num_threads=1
op

* bias, pd low
foreach device xdiode xcopy xswitch xpullt xpdinvn
  let drain = abs(@n.xbias.{$device}.nsg13_lv_nmos[ids])
  let ratio = abs(@n.xbias.{$device}.nsg13_lv_nmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xbias_{$device}_ua = $&drain_ua
  echo xbias_{$device}_gmid = $&ratio
end
foreach device xpref xpullb xpdinvp
  let drain = abs(@n.xbias.{$device}.nsg13_lv_pmos[ids])
  let ratio = abs(@n.xbias.{$device}.nsg13_lv_pmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xbias_{$device}_ua = $&drain_ua
  echo xbias_{$device}_gmid = $&ratio
end
foreach device xrfilter
  let drain_ua = abs(@n.xbias.{$device}.nr1[v]) / @n.xbias.{$device}.nr1[r_dc] * 1e6
  echo xbias_{$device}_ua = $&drain_ua
end

* core, lop low and lon high
foreach device xtail xinp xinn xquadpp xquadpn xquadnp xquadnn
  let drain = abs(@n.xcore.{$device}.nsg13_lv_nmos[ids])
  let ratio = abs(@n.xcore.{$device}.nsg13_lv_nmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xcore_{$device}_ua = $&drain_ua
  echo xcore_{$device}_gmid = $&ratio
end
foreach device xbleedp xbleedn
  let drain = abs(@n.xcore.{$device}.nsg13_lv_pmos[ids])
  let ratio = abs(@n.xcore.{$device}.nsg13_lv_pmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xcore_{$device}_ua = $&drain_ua
  echo xcore_{$device}_gmid = $&ratio
end
foreach device xrdegp xrdegn
  let drain_ua = abs(@n.xcore.{$device}.nr1[v]) / @n.xcore.{$device}.nr1[r_dc] * 1e6
  echo xcore_{$device}_ua = $&drain_ua
end

* loads
foreach device xrp1 xrp2 xrp3 xrp4 xrn1 xrn2 xrn3 xrn4
  let drain_ua = abs(@n.xload.{$device}.nr1[v]) / @n.xload.{$device}.nr1[r_dc] * 1e6
  echo xload_{$device}_ua = $&drain_ua
end

* lo buffer, lo low
foreach device xi0n xi0npd xi1n xtgn xc1n xc2n xo1n xo2n
  let drain = abs(@n.xlo.{$device}.nsg13_lv_nmos[ids])
  let ratio = abs(@n.xlo.{$device}.nsg13_lv_nmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xlo_{$device}_ua = $&drain_ua
  echo xlo_{$device}_gmid = $&ratio
end
foreach device xi0pd xi0p xi1p xtgp xc1p xc2p xo1p xo2p
  let drain = abs(@n.xlo.{$device}.nsg13_lv_pmos[ids])
  let ratio = abs(@n.xlo.{$device}.nsg13_lv_pmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xlo_{$device}_ua = $&drain_ua
  echo xlo_{$device}_gmid = $&ratio
end

* trim dac, bit 5 set
foreach bit xb0 xb1 xb2 xb3 xb4 xb5
  foreach device xs1 xs2 xs3 xs4 xs5 xs6 xs7 xs8 xwn xwp xip
    let drain = abs(@n.xdac.{$bit}.{$device}.nsg13_lv_pmos[ids])
    let ratio = abs(@n.xdac.{$bit}.{$device}.nsg13_lv_pmos[gm]) / drain
    let drain_ua = drain * 1e6
    echo xdac_{$bit}_{$device}_ua = $&drain_ua
    echo xdac_{$bit}_{$device}_gmid = $&ratio
  end
  let drain = abs(@n.xdac.{$bit}.xin.nsg13_lv_nmos[ids])
  let ratio = abs(@n.xdac.{$bit}.xin.nsg13_lv_nmos[gm]) / drain
  let drain_ua = drain * 1e6
  echo xdac_{$bit}_xin_ua = $&drain_ua
  echo xdac_{$bit}_xin_gmid = $&ratio
end

* comparator, first with busy low as at en low, then with busy high and the
* strobe low, as between strobes of the search
foreach state idle busy
  strcmp other $state busy
  if $other = 0
    alter vbusy dc = $&supply
    op
  end
  foreach device xtail xen xm1 xm2 xt xa1 xa2 xn1 xn2 xia1n xib1n xia2n xib2n xund1n xund2n xstop1n xstop2n xarm1n xarm2n xhalt1n xhalt2n xevn xq1n xq2n xqb1n xqb2n xon
    let drain = abs(@n.xcomparator.{$device}.nsg13_lv_nmos[ids])
    let ratio = abs(@n.xcomparator.{$device}.nsg13_lv_nmos[gm]) / drain
    let drain_ua = drain * 1e6
    echo xcomparator_{$device}_{$state}_ua = $&drain_ua
    echo xcomparator_{$device}_{$state}_gmid = $&ratio
  end
  foreach device xl1 xl2 xp1 xp2 xr3 xr4 xr5 xr6 xia1p xib1p xia2p xib2p xund1p xund2p xstop1p xstop2p xarm1p xarm2p xhalt1p xhalt2p xevp xq1p xq2p xqb1p xqb2p xop
    let drain = abs(@n.xcomparator.{$device}.nsg13_lv_pmos[ids])
    let ratio = abs(@n.xcomparator.{$device}.nsg13_lv_pmos[gm]) / drain
    let drain_ua = drain * 1e6
    echo xcomparator_{$device}_{$state}_ua = $&drain_ua
    echo xcomparator_{$device}_{$state}_gmid = $&ratio
  end
  foreach device xr1 xr2
    let drain_ua = abs(@n.xcomparator.{$device}.nr1[v]) / @n.xcomparator.{$device}.nr1[r_dc] * 1e6
    echo xcomparator_{$device}_{$state}_ua = $&drain_ua
  end
end
.endc
.end
