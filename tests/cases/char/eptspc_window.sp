* setup of a falling D and then hold of the rising D that follows it, against the fall of P in EPTSPC_X1, by bisection to 1 ps
{models}
.include "{netlist}"
.param t0=2.5n setup=1.5n hold=2n

* P is high from the start and falls at t0; D is 1, falls setup before t0 and rises again hold after it.
* D is the sum of two sources, so that edges closer than their own length overlap as a narrow pulse does.
vdd vdd 0 1.2
vss vss 0 0
vp p 0 pwl(0 1.2 {enable_edge})
vfall d rising pwl(0 1.2 {data_fall})
vrise rising 0 pwl(0 0 {data_rise})
xl d p q vdd vss EPTSPC_X1
cq q 0 4f

.control
* each analysis stopped past its point limit
{limits}
* vectors made before the first analysis stay visible after every later one
let limit = 0
let captured = 0
let step = 0
let pass_ps = 500
let fail_ps = -300
let probe_ps = pass_ps
let setup_ps = 0

* reference delay from D's fall to Q's, with D far ahead and staying low
alterparam setup = 1.5e-9
alterparam hold = 2e-9
reset
tran 1e-12 5e-9 0 5e-12
meas tran tref when v(q)=0.6 fall=1 td=0.5e-9
let limit = 1.1 * (tref - (2.5e-9 - 1.5e-9))

* setup, with D staying low
while pass_ps - fail_ps gt 1
  alterparam setup = {$&probe_ps*1e-12}
  reset
  tran 1e-12 5e-9 0 5e-12
  meas tran qend find v(q) at=4.99e-9
  let captured = 0
  if qend lt 0.12
    meas tran tq when v(q)=0.6 fall=1 td=0.5e-9
    if tq - (2.5e-9 - probe_ps * 1e-12) le limit
      let captured = 1
    end
  end
  if step eq 0
    if captured eq 0
      echo "error: no capture at the passing setup"
      quit 1
    end
  end
  if step eq 1
    if captured
      echo "error: capture at the failing setup"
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
let setup_ps = pass_ps
echo "setup_ps = $&setup_ps"

* hold of the rising D, with D falling at that setup
alterparam setup = {$&setup_ps*1e-12}
let pass_ps = 1500
let fail_ps = 1 - setup_ps
let probe_ps = pass_ps
let step = 0
while pass_ps - fail_ps gt 1
  alterparam hold = {$&probe_ps*1e-12}
  reset
  tran 1e-12 5e-9 0 5e-12
  meas tran qend find v(q) at=4.99e-9
  let captured = 0
  if qend lt 0.12
    meas tran tq when v(q)=0.6 fall=1 td=0.5e-9
    if tq - (2.5e-9 - setup_ps * 1e-12) le limit
      let captured = 1
    end
  end
  if step eq 0
    if captured eq 0
      echo "error: no capture at the passing hold"
      quit 1
    end
  end
  if step gt 0
    if captured
      let pass_ps = probe_ps
    else
      let fail_ps = probe_ps
    end
  end
  let step = step + 1
  let probe_ps = floor((pass_ps + fail_ps) / 2)
end
echo "hold_ps = $&pass_ps"
quit
.endc
.end
