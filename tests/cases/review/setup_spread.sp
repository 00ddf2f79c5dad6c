* setup of sg13g2_dfrbp_1 in one mismatch sample by bisection on capture, mos_ss_mismatch, 1.08 V, 125 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1
.temp 125
.param setup=300p

* Q is 0 from the edge at 0.5 ns, D rises before the edge at 2.5 ns
vdd vdd 0 1.08
vclk clk 0 pulse(0 1.08 0.5n 40p 40p 960p 2n)
vd d 0 pulse(0 1.08 '2.5n-setup' 40p 40p 5n 10n)
xf q qn clk d vdd vdd 0 sg13g2_dfrbp_1
cq q 0 5f

.control
* both bounds checked, then bisection to 1 ps
let pass_ps = 300
let fail_ps = 0
let step = 0
let probe_ps = pass_ps
while pass_ps - fail_ps gt 1
  alterparam setup = {$&probe_ps*1e-12}
  reset
  tran 2p 4n 0 4p
  meas tran qend find v(q) at=3.9n
  let captured = qend gt 0.54
  if step eq 0
    if captured eq 0
      echo "error: no capture at the passing bound"
      quit 1
    end
  end
  if step eq 1
    if captured
      echo "error: capture at the failing bound"
      quit 1
    end
  end
  if step gt 1
    if captured
      let pass_ps = probe_ps
    else
      let fail_ps = probe_ps
    end
  end
  let step = step + 1
  if step eq 1
    let probe_ps = fail_ps
  else
    let probe_ps = floor((pass_ps + fail_ps) / 2)
  end
end
echo "setup_ps = $&pass_ps"
.endc
.end
