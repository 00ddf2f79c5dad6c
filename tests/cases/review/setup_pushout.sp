* clk-to-Q of sg13g2_dfrbp_1 as D rises closer to CLK, mos_tt, 1.2 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25
.param setup=300p

* Q is 0 from the edge at 0.5 ns, D rises before the edge at 2.5 ns
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 0.5n 40p 40p 960p 2n)
vd d 0 pulse(0 1.2 '2.5n-setup' 40p 40p 5n 10n)
xf q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f

.control
foreach s 300 150 125 120 115 110 100 95 94 93
  alterparam setup = {$s*1e-12}
  reset
  tran 1p 4.5n 0 2p
  meas tran qend find v(q) at=4.4n
  let clk_to_q_ps = -1
  let clk_to_q90_ps = -1
  if qend gt 0.6
    meas tran cq trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=1
    meas tran c90 trig v(clk) val=0.6 rise=2 targ v(q) val=1.08 rise=1
    let clk_to_q_ps = cq*1e12
    let clk_to_q90_ps = c90*1e12
  end
  echo "setup_ps = $s clk_to_q_ps = $&clk_to_q_ps clk_to_q90_ps = $&clk_to_q90_ps q_end_v = $&qend"
end
.endc
.end
