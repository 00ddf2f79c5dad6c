* setup of a falling D before a rising CLK in DETSPC_X1, by bisection to 1 ps on capture with at most 10 % push-out
{models}
.include "{netlist}"
.param t0=2.5n setup=1.5n

* CLK falls at 0.3 ns and takes the 1 on D, then rises at t0; D falls setup before it
vdd vdd 0 1.2
vss vss 0 0
vclk clk 0 pwl(0 1.2 0.3n 1.2 0.35n 0 {clock_edge})
vd d 0 pwl(0 1.2 {data_edge})
xf d clk q vdd vss DETSPC_X1
cq q 0 1f

.control
* each analysis stopped past its point limit
{limits}
* vectors made before the first analysis stay visible after every later one
let limit = 0
let pass_ps = 500
let fail_ps = -300
let step = 0
let probe_ps = pass_ps
let captured = 0

* reference delay with D far ahead
alterparam setup = 1.5e-9
reset
tran 1e-12 4.5e-9 0 5e-12
meas tran tref when v(q)=0.6 fall=1 td=2.4e-9
let limit = 1.1 * (tref - 2.5e-9)

* bisection between a passing and a failing setup, both checked first
while pass_ps - fail_ps gt 1
  alterparam setup = {$&probe_ps*1e-12}
  reset
  tran 1e-12 4.5e-9 0 5e-12
  meas tran qend find v(q) at=4.49e-9
  let captured = 0
  if qend lt 0.12
    meas tran tq when v(q)=0.6 fall=1 td=2.4e-9
    if tq - 2.5e-9 le limit
      let captured = 1
    end
  end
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
quit
.endc
.end
