pumpzero: pump from rest into 5 pF
* ---------------------------------------------------------------------------
* pumpzero.sp: pump and start chain from rest
* ---------------------------------------------------------------------------
* Every node starts at 0 V (uic), as from rest, and the clocks have the small
* swing that a cold-start oscillator gives before it has grown.
.param vdd    = 0.3
.param clkpp  = 0.30
.param freq   = 1.5e9

.include ../spice/pump.spice
.include ../spice/pumpstart.spice

* ---------------------------------------------------------------------------
* Supply, small clocks and output load
* ---------------------------------------------------------------------------
vsupply   supply    0         {vdd}
rsupply   supply    in        10
vclk      clksrc    0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk      clksrc    clk       50
vclkb     clkbsrc   0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb     clkbsrc   clkb      50
xpump     in        clk       clkb      out       0         pump
xstart    in        clk       clkb      out       0         pumpstart
cout      out       0         5p
rload     out       0         1meg

.control
save v(out) v(xpump.node1)
tran 20p 1u 0 50p uic
meas tran vout_1us  avg v(out)          from=0.95u to=1u
meas tran vout_half avg v(out)          from=0.45u to=0.5u
meas tran node1     avg v(xpump.node1)  from=0.95u to=1u
echo "vout_1us_v = $&vout_1us"
echo "vout_500ns_v = $&vout_half"
echo "node1_v = $&node1"

* time to 1.05 V, printed only when vout gets there
meas tran vpeak max v(out)
if vpeak ge 1.05
  meas tran t105 when v(out)=1.05 rise=1
  let t_105_ns = t105*1e9
  echo "t_105_ns = $&t_105_ns"
else
  echo "vout never reaches 1.05 V, t_105_ns missing"
end
.endc
.end
