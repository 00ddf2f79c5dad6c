* clock-pin energy per cycle, ideal CLK source against buf_2 on its own supply, mos_tt, 1.2 V, 25 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 25

* every clock is 1 GHz with 40 ps edges
.param high=460p

* shared buffer input
vin in 0 pulse(0 1.2 0.2n 40p 40p 'high' 1n)

* dfrbp_1 with D and RESET_B held, ideal clock
vclka clka 0 pulse(0 1.2 0.2n 40p 40p 'high' 1n)
vdda vdda 0 1.2
xfa qa qna clka 0 vdda vdda 0 sg13g2_dfrbp_1
cqa qa 0 2f

* dfrbp_1 clocked by buf_2
vbufb vbufb 0 1.2
xbb clkb in vbufb 0 sg13g2_buf_2
vddb vddb 0 1.2
xfb qb qnb clkb 0 vddb vddb 0 sg13g2_dfrbp_1
cqb qb 0 2f

* buf_2 with no load
vbufc vbufc 0 1.2
xbc clkc in vbufc 0 sg13g2_buf_2

* inv_1 as the load, ideal clock and buf_2
vclkd clkd 0 pulse(0 1.2 0.2n 40p 40p 'high' 1n)
vddd vddd 0 1.2
xid yd clkd vddd 0 sg13g2_inv_1
vbufe vbufe 0 1.2
xbe clke in vbufe 0 sg13g2_buf_2
vdde vdde 0 1.2
xie ye clke vdde 0 sg13g2_inv_1

* linear 2.8 fF load, ideal clock and buf_2
vclkf clkf 0 pulse(0 1.2 0.2n 40p 40p 'high' 1n)
cf clkf 0 2.8f
vbufg vbufg 0 1.2
xbg clkg in vbufg 0 sg13g2_buf_2
cg clkg 0 2.8f

.control
tran 1p 10.2n 0 2p

* eight whole cycles after two to settle
let pa = -v(clka)*i(vclka)
let pd = -v(clkd)*i(vclkd)
let pf = -v(clkf)*i(vclkf)
let pb = -1.2*i(vbufb)
let pc = -1.2*i(vbufc)
let pe = -1.2*i(vbufe)
let pg = -1.2*i(vbufg)
let pva = -1.2*i(vdda)
let pvb = -1.2*i(vddb)
let iclka = -i(vclka)
meas tran ea integ pa from=2.2n to=10.2n
meas tran ed integ pd from=2.2n to=10.2n
meas tran ef integ pf from=2.2n to=10.2n
meas tran eb integ pb from=2.2n to=10.2n
meas tran ec integ pc from=2.2n to=10.2n
meas tran ee integ pe from=2.2n to=10.2n
meas tran eg integ pg from=2.2n to=10.2n
meas tran eva integ pva from=2.2n to=10.2n
meas tran evb integ pvb from=2.2n to=10.2n

* charge into the flop's CLK pin on one rising edge
meas tran qrise integ iclka from=2.1n to=2.7n

let scale = 1e15/8
let dff_ideal_source_fj = ea*scale
let dff_buffer_fj = (eb - ec)*scale
let inv_ideal_source_fj = ed*scale
let inv_buffer_fj = (ee - ec)*scale
let cap_ideal_source_fj = ef*scale
let cap_buffer_fj = (eg - ec)*scale
let unloaded_buffer_fj = ec*scale
let dff_vdd_ideal_clock_fj = eva*scale
let dff_vdd_buffered_clock_fj = evb*scale
let dff_pin_charge_ff = qrise/1.2*1e15
echo "dff_ideal_source_fj = $&dff_ideal_source_fj"
echo "dff_buffer_fj = $&dff_buffer_fj"
echo "inv_ideal_source_fj = $&inv_ideal_source_fj"
echo "inv_buffer_fj = $&inv_buffer_fj"
echo "cap_ideal_source_fj = $&cap_ideal_source_fj"
echo "cap_buffer_fj = $&cap_buffer_fj"
echo "unloaded_buffer_fj = $&unloaded_buffer_fj"
echo "dff_vdd_ideal_clock_fj = $&dff_vdd_ideal_clock_fj"
echo "dff_vdd_buffered_clock_fj = $&dff_vdd_buffered_clock_fj"
echo "dff_pin_charge_ff = $&dff_pin_charge_ff"
.endc
.end
