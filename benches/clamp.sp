clamp: shunt clamp current at two output voltages
* ---------------------------------------------------------------------------
* clamp.sp: clamp current at 1.40 V and 1.90 V
* ---------------------------------------------------------------------------
* The temperature is the corner's, so ff_hot gives the 70 C figure at
* 1.40 V and ss_cold the 0 C figure at 1.90 V.
.param vdd   = 0.3
.param vlow  = 1.40
.param vhigh = 1.90

.include ../spice/clamp.spice

vlow      low       0         pwl(0 0 1n {vlow})
rlow      low       out_low   50
xlow      out_low   0         clamp

vhigh     high      0         pwl(0 0 1n {vhigh})
rhigh     high      out_high  50
xhigh     out_high  0         clamp

.control
save i(vlow) i(vhigh) v(out_low) v(out_high)
tran 0.1n 300n
meas tran ilow   avg i(vlow)      from=250n to=300n
meas tran ihigh  avg i(vhigh)     from=250n to=300n
meas tran vpin   avg v(out_high)  from=250n to=300n
let i_140_ua = -ilow*1e6
let i_190_ua = -ihigh*1e6
echo "i_140_ua = $&i_140_ua"
echo "i_190_ua = $&i_190_ua"
echo "v_pin_190_v = $&vpin"
.endc
.end
