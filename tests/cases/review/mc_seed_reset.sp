* one mismatch sample across reset and alterparam, seed set in the netlist
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=7
.param tstart=100p

* five kit inverters
vdd vdd 0 1.2
vin a 0 pulse(0 1.2 'tstart' 20p 20p 400p 1n)
x1 n1 a vdd 0 sg13g2_inv_1
x2 n2 n1 vdd 0 sg13g2_inv_1
x3 n3 n2 vdd 0 sg13g2_inv_1
x4 n4 n3 vdd 0 sg13g2_inv_1
x5 y n4 vdd 0 sg13g2_inv_1
cy y 0 2f

* one NMOS near threshold
vg g 0 0.5
vd d 0 0.6
xm d g 0 0 sg13_lv_nmos w=0.3u l=0.13u

.control
let run = 1
while run le 6
  if run eq 3
    alterparam tstart=200p
  end
  if run eq 4
    setseed 7
  end
  if run eq 5
    setseed 7
    alterparam tstart=300p
  end
  if run eq 6
    setseed 8
  end
  if run gt 1
    reset
  end
  tran 1p 800p
  meas tran tpd trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
  let tpd_ps = tpd*1e12
  let id_ua = -i(vd)[0]*1e6
  echo "run $&run: tpd_ps = $&tpd_ps id_ua = $&id_ua"
  let run = run + 1
end
.endc
.end
