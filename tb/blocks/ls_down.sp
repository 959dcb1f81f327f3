hc_ls_down: delay and static current, hv inverter driver, kit buf_1 load

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vin in 0 PULSE({vdd} 0 1n 1n 1n 19n 40n)

* driver: an hv inverter like the comparator's last stage, plus its wire
XMdp a in vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XMdn a in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
Cw a 0 30f

Xdut a y vddd 0 hc_ls_down
Xload yb y vddd 0 sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(a) v(y) i(Vddd)
let vin_rail = @Vdda[dc]
let vout_rail = @Vddd[dc]

* the corner as given
tran 5p 42n
meas tran m_rise trig v(a) val={vin_rail/2} rise=1 targ v(y) val={vout_rail/2} rise=1
meas tran m_fall trig v(a) val={vin_rail/2} fall=1 targ v(y) val={vout_rail/2} fall=1
meas tran m_ihi avg i(Vddd) from=15n to=20n
meas tran m_ilo avg i(Vddd) from=35n to=40n
meas tran m_yhi find v(y) at=20n
meas tran m_ylo find v(y) at=40n
let t_rise = m_rise*1e9
let t_fall = m_fall*1e9
let i_static = max(abs(m_ihi), abs(m_ilo))*1e9
let y_swing_v = m_yhi - m_ylo
echo "tpd_rise_ns = $&t_rise"
echo "tpd_fall_ns = $&t_fall"
echo "i_static_na = $&i_static"
echo "y_swing_v = $&y_swing_v"

* supply corners of the logic and analog rails at both temperature ends
set worst = 0
set ileak = 0
set swing_min = 10
foreach tc -15 55
  foreach vd 1.08 1.32
    foreach va 3.0 3.6
      option temp=$tc
      alter Vdda dc=$va
      alter Vddd dc=$vd
      alter @Vin[pulse] = [ $va 0 1n 1n 1n 19n 40n ]
      tran 5p 42n
      meas tran m_rise trig v(a) val=$va/2 rise=1 targ v(y) val=$vd/2 rise=1
      meas tran m_fall trig v(a) val=$va/2 fall=1 targ v(y) val=$vd/2 fall=1
      meas tran m_ihi avg i(Vddd) from=15n to=20n
      meas tran m_ilo avg i(Vddd) from=35n to=40n
      meas tran m_yhi find v(y) at=20n
      meas tran m_ylo find v(y) at=40n
      let tr = m_rise*1e9
      let tf = m_fall*1e9
      let il = max(abs(m_ihi), abs(m_ilo))*1e9
      let sw = m_yhi - m_ylo
      echo "combo temp=$tc vddd=$vd vdda=$va rise_ns=$&tr fall_ns=$&tf istatic_na=$&il swing_v=$&sw"
      let tw = tr
      if tf > tr
        let tw = tf
      end
      let sf = sw/$vd
      if tw > $worst
        set worst = "$&tw"
      end
      if il > $ileak
        set ileak = "$&il"
      end
      if sf < $swing_min
        set swing_min = "$&sf"
      end
    end
  end
end
echo "tpd_worst_ns = $worst"
echo "i_static_worst_na = $ileak"
echo "swing_min_frac = $swing_min"
.endc
.end
