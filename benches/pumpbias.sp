pumpbias: worst junction forward bias in the pump at 600 mV
* ---------------------------------------------------------------------------
* pumpbias.sp: junction forward bias of the pump at 600 mV
* ---------------------------------------------------------------------------
* Two pumps from 600 mV clocks, one held near the clamp level and one
* loaded down to 1.2 V. Every p to n junction of every stage is read as its
* p side less its n side over the last 50 ns, and the worst is printed.
.param vdd    = 0.6
* full oscillator swing at the top of the input range
.param clkpp  = {2*vdd-0.03}
.param freq   = 1.6e9
.param vhigh  = 1.90
.param vlow   = 1.20

.include ../spice/pump.spice

* ---------------------------------------------------------------------------
* Pumps near the clamp level and under load
* ---------------------------------------------------------------------------
vsupply1  supply1   0         {vdd}
rsupply1  supply1   in1       10
vclk1     clksrc1   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk1     clksrc1   clk1      50
vclkb1    clkbsrc1  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb1    clkbsrc1  clkb1     50
xpump1    in1       clk1      clkb1     out1      0         pump
vhold1    hold1     0         {vhigh}
rhold1    out1      hold1     100

vsupply2  supply2   0         {vdd}
rsupply2  supply2   in2       10
vclk2     clksrc2   0         sin({vdd} {clkpp/2} {freq} 0 0 0)
rclk2     clksrc2   clk2      50
vclkb2    clkbsrc2  0         sin({vdd} {clkpp/2} {freq} 0 0 180)
rclkb2    clkbsrc2  clkb2     50
xpump2    in2       clk2      clkb2     out2      0         pump
vhold2    hold2     0         {vlow}
rhold2    out2      hold2     100

* ---------------------------------------------------------------------------
* Start near the operating point
* ---------------------------------------------------------------------------
.ic v(xpump1.xs1_flying_a)={vdd+0.5*(vhigh-vdd)/6} v(xpump1.xs1_flying_b)={vdd+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs1_ngate_a)={vdd+2*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs1_ngate_b)={vdd+2*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump1.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump1.xs1_well_a)={vdd+1*(vhigh-vdd)/6} v(xpump1.xs1_well_b)={vdd+1*(vhigh-vdd)/6}
.ic v(xpump1.xs2_flying_a)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs2_flying_b)={vdd+1*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs2_ngate_a)={vdd+3*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs2_ngate_b)={vdd+3*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs2_pgate_a)={vdd+1*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs2_pgate_b)={vdd+1*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs2_well_a)={vdd+2*(vhigh-vdd)/6} v(xpump1.xs2_well_b)={vdd+2*(vhigh-vdd)/6}
.ic v(xpump1.xs3_flying_a)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs3_flying_b)={vdd+2*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs3_ngate_a)={vdd+4*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs3_ngate_b)={vdd+4*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs3_pgate_a)={vdd+2*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs3_pgate_b)={vdd+2*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs3_well_a)={vdd+3*(vhigh-vdd)/6} v(xpump1.xs3_well_b)={vdd+3*(vhigh-vdd)/6}
.ic v(xpump1.xs4_flying_a)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs4_flying_b)={vdd+3*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs4_ngate_a)={vdd+5*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs4_ngate_b)={vdd+5*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs4_pgate_a)={vdd+3*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs4_pgate_b)={vdd+3*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs4_well_a)={vdd+4*(vhigh-vdd)/6} v(xpump1.xs4_well_b)={vdd+4*(vhigh-vdd)/6}
.ic v(xpump1.xs5_flying_a)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs5_flying_b)={vdd+4*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs5_ngate_a)={vdd+6*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs5_ngate_b)={vdd+6*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs5_pgate_a)={vdd+4*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs5_pgate_b)={vdd+4*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs5_well_a)={vdd+5*(vhigh-vdd)/6} v(xpump1.xs5_well_b)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump1.xs6_flying_a)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs6_flying_b)={vdd+5*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs6_ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs6_ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs6_pgate_a)={vdd+5*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs6_pgate_b)={vdd+5*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs6_well_a)={vdd+6*(vhigh-vdd)/6} v(xpump1.xs6_well_b)={vdd+6*(vhigh-vdd)/6}
.ic v(xpump1.xs7_flying_a)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6} v(xpump1.xs7_flying_b)={vdd+6*(vhigh-vdd)/6+0.5*(vhigh-vdd)/6}
+   v(xpump1.xs7_ngate_a)={vdd+7*(vhigh-vdd)/6+0.45*clkpp} v(xpump1.xs7_ngate_b)={vdd+7*(vhigh-vdd)/6+0.45*clkpp}
+   v(xpump1.xs7_pgate_a)={vdd+6*(vhigh-vdd)/6-0.45*clkpp} v(xpump1.xs7_pgate_b)={vdd+6*(vhigh-vdd)/6-0.45*clkpp}
+   v(xpump1.xs7_well_a)={vdd+7*(vhigh-vdd)/6} v(xpump1.xs7_well_b)={vdd+7*(vhigh-vdd)/6}
.ic v(xpump1.node1)={vdd+1*(vhigh-vdd)/6} v(xpump1.node2)={vdd+2*(vhigh-vdd)/6} v(xpump1.node3)={vdd+3*(vhigh-vdd)/6} v(xpump1.node4)={vdd+4*(vhigh-vdd)/6} v(xpump1.node5)={vdd+5*(vhigh-vdd)/6}
.ic v(xpump1.topgate)={vdd+7*(vhigh-vdd)/6}
.ic v(xpump2.xs1_flying_a)={vdd+0.5*(vlow-vdd)/6} v(xpump2.xs1_flying_b)={vdd+0.5*(vlow-vdd)/6}
+   v(xpump2.xs1_ngate_a)={vdd+2*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs1_ngate_b)={vdd+2*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs1_pgate_a)={vdd-0.45*clkpp} v(xpump2.xs1_pgate_b)={vdd-0.45*clkpp}
+   v(xpump2.xs1_well_a)={vdd+1*(vlow-vdd)/6} v(xpump2.xs1_well_b)={vdd+1*(vlow-vdd)/6}
.ic v(xpump2.xs2_flying_a)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs2_flying_b)={vdd+1*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs2_ngate_a)={vdd+3*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs2_ngate_b)={vdd+3*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs2_pgate_a)={vdd+1*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs2_pgate_b)={vdd+1*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs2_well_a)={vdd+2*(vlow-vdd)/6} v(xpump2.xs2_well_b)={vdd+2*(vlow-vdd)/6}
.ic v(xpump2.xs3_flying_a)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs3_flying_b)={vdd+2*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs3_ngate_a)={vdd+4*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs3_ngate_b)={vdd+4*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs3_pgate_a)={vdd+2*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs3_pgate_b)={vdd+2*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs3_well_a)={vdd+3*(vlow-vdd)/6} v(xpump2.xs3_well_b)={vdd+3*(vlow-vdd)/6}
.ic v(xpump2.xs4_flying_a)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs4_flying_b)={vdd+3*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs4_ngate_a)={vdd+5*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs4_ngate_b)={vdd+5*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs4_pgate_a)={vdd+3*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs4_pgate_b)={vdd+3*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs4_well_a)={vdd+4*(vlow-vdd)/6} v(xpump2.xs4_well_b)={vdd+4*(vlow-vdd)/6}
.ic v(xpump2.xs5_flying_a)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs5_flying_b)={vdd+4*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs5_ngate_a)={vdd+6*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs5_ngate_b)={vdd+6*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs5_pgate_a)={vdd+4*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs5_pgate_b)={vdd+4*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs5_well_a)={vdd+5*(vlow-vdd)/6} v(xpump2.xs5_well_b)={vdd+5*(vlow-vdd)/6}
.ic v(xpump2.xs6_flying_a)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs6_flying_b)={vdd+5*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs6_ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs6_ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs6_pgate_a)={vdd+5*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs6_pgate_b)={vdd+5*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs6_well_a)={vdd+6*(vlow-vdd)/6} v(xpump2.xs6_well_b)={vdd+6*(vlow-vdd)/6}
.ic v(xpump2.xs7_flying_a)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6} v(xpump2.xs7_flying_b)={vdd+6*(vlow-vdd)/6+0.5*(vlow-vdd)/6}
+   v(xpump2.xs7_ngate_a)={vdd+7*(vlow-vdd)/6+0.45*clkpp} v(xpump2.xs7_ngate_b)={vdd+7*(vlow-vdd)/6+0.45*clkpp}
+   v(xpump2.xs7_pgate_a)={vdd+6*(vlow-vdd)/6-0.45*clkpp} v(xpump2.xs7_pgate_b)={vdd+6*(vlow-vdd)/6-0.45*clkpp}
+   v(xpump2.xs7_well_a)={vdd+7*(vlow-vdd)/6} v(xpump2.xs7_well_b)={vdd+7*(vlow-vdd)/6}
.ic v(xpump2.node1)={vdd+1*(vlow-vdd)/6} v(xpump2.node2)={vdd+2*(vlow-vdd)/6} v(xpump2.node3)={vdd+3*(vlow-vdd)/6} v(xpump2.node4)={vdd+4*(vlow-vdd)/6} v(xpump2.node5)={vdd+5*(vlow-vdd)/6}
.ic v(xpump2.topgate)={vdd+7*(vlow-vdd)/6}

.control
* Stage s runs from node s-1 to node s with upper node s+1. The seventh
* stage's p-well sits at its input, the others' at their output.
set nodes1 = ( in1 xpump1.node1 xpump1.node2 xpump1.node3 xpump1.node4 xpump1.node5 out1 xpump1.topgate xpump1.topgate )
set nodes2 = ( in2 xpump2.node1 xpump2.node2 xpump2.node3 xpump2.node4 xpump2.node5 out2 xpump2.topgate xpump2.topgate )
set stages = ( 1 2 3 4 5 6 7 )
set sides  = ( a b )

* saved nodes
foreach p 1 2
  foreach s $stages
    foreach x $sides
      save xpump{$p}.xs{$s}_flying_{$x} xpump{$p}.xs{$s}_ngate_{$x} xpump{$p}.xs{$s}_pgate_{$x} xpump{$p}.xs{$s}_well_{$x}
    end
  end
end
save $nodes1 $nodes2
tran 5p 300n 0 10p

* every junction, p side less n side
let worst = -10
set worst_pair = none
foreach p 1 2
  if $p = 1
    set nodes = ( $nodes1 )
  else
    set nodes = ( $nodes2 )
  end
  foreach s $stages
    let k = $s + 1
    let m = $s + 2
    set in    = $nodes[$s]
    set out   = $nodes[$&k]
    set upper = $nodes[$&m]
    set stage = xpump{$p}.xs{$s}
    if $s = 7
      set well = $in
    else
      set well = $out
    end

    * p-well against its n+ regions and the deep n-well at out
    set nsides = ( $in $out $upper {$stage}_flying_a {$stage}_flying_b {$stage}_ngate_a {$stage}_ngate_b )
    foreach n $nsides
      let junction = v($well) - v($n)
      meas tran bias max junction from=250n to=300n
      if bias > worst
        let worst = bias
        set worst_pair = "{$well} against {$n}"
      end
    end

    * p+ regions against the switched n-wells and the clamp well at in
    foreach x $sides
      let junction = v({$stage}_flying_{$x}) - v({$stage}_well_{$x})
      meas tran bias max junction from=250n to=300n
      if bias > worst
        let worst = bias
        set worst_pair = "{$stage}_flying_{$x} against {$stage}_well_{$x}"
      end
      let junction = v($out) - v({$stage}_well_{$x})
      meas tran bias max junction from=250n to=300n
      if bias > worst
        let worst = bias
        set worst_pair = "{$out} against {$stage}_well_{$x}"
      end
      let junction = v({$stage}_pgate_{$x}) - v($in)
      meas tran bias max junction from=250n to=300n
      if bias > worst
        let worst = bias
        set worst_pair = "{$stage}_pgate_{$x} against {$in}"
      end
    end
  end

  * limiter body at vout against topgate
  let junction = v($nodes[7]) - v($nodes[8])
  meas tran bias max junction from=250n to=300n
  if bias > worst
    let worst = bias
    set worst_pair = "$nodes[7] against $nodes[8]"
  end
end

let forward_bias_mv = worst*1e3
echo "forward_bias_mv = $&forward_bias_mv"
echo "worst junction: $worst_pair"
.endc
.end
