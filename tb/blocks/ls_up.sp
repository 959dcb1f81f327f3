hc_ls_up: delay and static current, kit buf_1 driver, 20 fF plus hv inverter load

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vin in 0 PULSE(0 {vddd} 1n 100p 100p 19.9n 40n)

Xdrv a in vddd 0 sg13g2_buf_1
Xdut a y vddd vdda 0 hc_ls_up

* load: wire and one hv gate (a switch or the injector input)
Cw y 0 20f
XMlp yb y vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1
XMln yb y 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(a) v(y) i(Vdda) i(Vddd)
let vin_rail = @Vddd[dc]
let vout_rail = @Vdda[dc]

* the corner as given
tran 5p 42n
meas tran m_rise trig v(a) val={vin_rail/2} rise=1 targ v(y) val={vout_rail/2} rise=1
meas tran m_fall trig v(a) val={vin_rail/2} fall=1 targ v(y) val={vout_rail/2} fall=1
meas tran m_ihi avg i(Vdda) from=15n to=20n
meas tran m_ilo avg i(Vdda) from=35n to=40n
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
      alter @Vin[pulse] = [ 0 $vd 1n 100p 100p 19.9n 40n ]
      tran 5p 42n
      meas tran m_rise trig v(a) val=$vd/2 rise=1 targ v(y) val=$va/2 rise=1
      meas tran m_fall trig v(a) val=$vd/2 fall=1 targ v(y) val=$va/2 fall=1
      meas tran m_ihi avg i(Vdda) from=15n to=20n
      meas tran m_ilo avg i(Vdda) from=35n to=40n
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
      let sf = sw/$va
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

* margin: lowest vddd at which y crosses mid-rail within 5 ns, cold, vdda = 3.6 V
option temp=-15
alter Vdda dc=3.6
set vddd_min = 10
foreach vd 1.0 0.95 0.9 0.85 0.8 0.75 0.7
  alter Vddd dc=$vd
  alter @Vin[pulse] = [ 0 $vd 1n 100p 100p 19.9n 40n ]
  tran 5p 42n
  meas tran m_yhi find v(y) at=6n
  meas tran m_ylo find v(y) at=26n
  if m_yhi > 1.8
    if m_ylo < 1.8
      set vddd_min = $vd
    end
  end
end
echo "vddd_min_v = $vddd_min"
.endc
.end
