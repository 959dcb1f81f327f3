bias_cmp_tran: hc_comparator biased by hc_bias, hysteresis and delay

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* OTA output stand-in: slow ramps for the trip points, then a 0.5 uA ramp,
* an injection step of -0.5 V in 100 ns, and a 4 uA ramp
Vsrc src 0 PWL(0 1.95 1u 1.95 5u 2.05 6u 2.05 10u 1.95 10.5u 1.95 11u 2.075 11.1u 1.575 11.5u 1.575 11.8125u 2.2 12u 2.2)
Rsrc src inp 1k
Csrc inp 0 100f

* threshold from the board, 50 ohm and 100 nF
Vvth vthsrc 0 2.0
Rvth vthsrc inm 50
Cvth inm 0 100n

* ib_cmp from hc_bias, its ib_ota output into an OTA-like pMOS diode
Xbias ib_ota ibs vdda 0 hc_bias
XMota ib_ota ib_ota vdda vdda sg13_hv_pmos w=24u l=1u ng=4
Vib ibs ibias 0

Xdut inp inm out ibias vdda 0 hc_comparator

* load: wire, the down-shifter and its kit buffer
Cw out 0 30f
Xls out y vddd 0 hc_ls_down
Xbuf yb y vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(inp) v(out) v(y) i(Vdda) i(Vib)
tran 0.2n 12u
let vh = @Vdda[dc]/2
let vl = @Vddd[dc]/2

* trip points from the 0.025 V/us ramps
meas tran m_vhi find v(inp) when v(out)=vh rise=1
meas tran m_vlo find v(inp) when v(out)=vh fall=1
let vtrip_hi_mv = (m_vhi - 2.0)*1e3
let vtrip_lo_mv = (m_vlo - 2.0)*1e3
let hyst_mv = (m_vhi - m_vlo)*1e3
echo "vtrip_hi_mv = $&vtrip_hi_mv"
echo "vtrip_lo_mv = $&vtrip_lo_mv"
echo "hyst_mv = $&hyst_mv"

* 0.25 V/us, from the upper trip point and from vth
meas tran m_up trig v(inp) val=m_vhi rise=1 td=10.5u targ v(out) val=vh rise=2
meas tran m_up_vth trig v(inp) val=2.0 rise=1 td=10.5u targ v(out) val=vh rise=2
let t_rise_ns = m_up*1e9
let t_rise_vth_ns = m_up_vth*1e9
echo "t_rise_ns = $&t_rise_ns"
echo "t_rise_vth_ns = $&t_rise_vth_ns"

* injection: -0.5 V in 100 ns from 11 us
meas tran m_dn trig v(inp) val=m_vlo fall=1 td=11u targ v(out) val=vh fall=2
meas tran m_dn_y trig at=11u targ v(y) val=vl fall=2
let t_fall_ns = m_dn*1e9
let t_fall_inj_ns = m_dn_y*1e9
echo "t_fall_ns = $&t_fall_ns"
echo "t_fall_inj_ns = $&t_fall_inj_ns"

* 2 V/us
meas tran m_up2 trig v(inp) val=m_vhi rise=1 td=11.5u targ v(out) val=vh rise=3
meas tran m_up2_vth trig v(inp) val=2.0 rise=1 td=11.5u targ v(out) val=vh rise=3
let t_rise_fast_ns = m_up2*1e9
let t_rise_fast_vth_ns = m_up2_vth*1e9
echo "t_rise_fast_ns = $&t_rise_fast_ns"
echo "t_rise_fast_vth_ns = $&t_rise_fast_vth_ns"

* supply current with the output low and high, bias current apart
meas tran m_ilo avg i(Vdda) from=0.5u to=1u
meas tran m_ihi avg i(Vdda) from=5.5u to=6u
meas tran m_ib avg i(Vib) from=0.5u to=1u
let idd_lo_ua = -m_ilo*1e6
let idd_hi_ua = -m_ihi*1e6
let ibias_ua = m_ib*1e6
let itotal_ua = idd_lo_ua + ibias_ua
if idd_hi_ua > idd_lo_ua
  let itotal_ua = idd_hi_ua + ibias_ua
end
echo "idd_lo_ua = $&idd_lo_ua"
echo "idd_hi_ua = $&idd_hi_ua"
echo "ibias_ua = $&ibias_ua"
echo "itotal_ua = $&itotal_ua"
.endc
.end
