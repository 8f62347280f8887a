pumpstage: one pump stage with its gate boost
* ---------------------------------------------------------------------------
* pumpstage.sp: first pump stage against a held output
* ---------------------------------------------------------------------------
* The held output returns its current to in, so the stage input current is
* the supply current plus the output current. The boost nodes start half
* their swing beyond their clamp levels, where they settle in the chain.
.param vdd    = 0.3
* The whole circuit gives clocks of about 2 vdd - 0.03 V peak to peak at tt
* (0.56 V at 300 mV, 0.48 V at 250 mV), here behind 50 ohm.
.param clkpp  = {2*vdd-0.03}
.param freq   = 1.6e9
.param vstep  = 0.2

.include ../spice/pump.spice

* ---------------------------------------------------------------------------
* Supply and clocks
* ---------------------------------------------------------------------------
vsupply   supply    0         {vdd}
rsupply   supply    in        10
vclk      clksrc    0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk      clksrc    clk       50
vclkb     clkbsrc   0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb     clkbsrc   clkb      50

* ---------------------------------------------------------------------------
* Stage, output held at in + vstep, upper one step higher
* ---------------------------------------------------------------------------
xstage    in        out       upper     out       clk       clkb      0         pumpstage
vhold     hold      in        {vstep}
rhold     out       hold      100
vupper    upperhold in        {2*vstep}
rupper    upper     upperhold 100

.ic v(out)={vdd+vstep} v(upper)={vdd+2*vstep}
.ic v(xstage.ngate_a)={vdd+2*vstep+0.45*clkpp} v(xstage.ngate_b)={vdd+2*vstep+0.45*clkpp}
.ic v(xstage.pgate_a)={vdd-0.45*clkpp} v(xstage.pgate_b)={vdd-0.45*clkpp}
.ic v(xstage.flying_a)={vdd+vstep/2} v(xstage.flying_b)={vdd+vstep/2}
.ic v(xstage.well_a)={vdd+vstep}    v(xstage.well_b)={vdd+vstep}

.control
save v(in) v(out) v(clk) v(clkb) v(xstage.flying_a) v(xstage.ngate_a) v(xstage.pgate_a) v(xstage.well_a) i(vhold) i(vsupply) i(vclk) i(vclkb)
tran 5p 300n 0 10p
meas tran iout     avg i(vhold)     from=250n to=300n
meas tran iout_0   avg i(vhold)     from=200n to=250n
meas tran isup     avg i(vsupply)   from=250n to=300n
meas tran fly_max  max v(xstage.flying_a)  from=290n to=300n
meas tran fly_min  min v(xstage.flying_a)  from=290n to=300n
meas tran gate_max max v(xstage.ngate_a)  from=290n to=300n
meas tran gate_min min v(xstage.ngate_a)  from=290n to=300n
meas tran pgate_max max v(xstage.pgate_a) from=290n to=300n
meas tran pgate_min min v(xstage.pgate_a) from=290n to=300n
let i_out_ua   = iout*1e6
let i_out_0_ua = iout_0*1e6
let i_in_ua    = (iout - isup)*1e6
let flying_pp  = fly_max - fly_min
echo "i_out_ua = $&i_out_ua"
echo "i_out_early_ua = $&i_out_0_ua"
echo "i_in_ua = $&i_in_ua"
echo "flying_pp_v = $&flying_pp"
echo "flying_low_v = $&fly_min"
echo "ngate_low_v = $&gate_min"
echo "ngate_high_v = $&gate_max"
echo "pgate_low_v = $&pgate_min"
echo "pgate_high_v = $&pgate_max"
.endc
.end
