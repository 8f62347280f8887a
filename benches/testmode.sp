testmode: kick_test counts the macro's start on the tester
* ---------------------------------------------------------------------------
* testmode.sp: kick_test and the whole macro in test mode
* ---------------------------------------------------------------------------
.include fixture.sp

.param vdd=0.3 vtest=1.8
.param vio={vtest} rio=1e12 rtst=1e12

* charged=0 starts from a discharged vout. charged=1 starts 50 mV below the
* rising threshold that bench startup reads at tt and 300 mV (1.008 V).
.param charged=0
.param vstart={charged ? 0.958 : 0}

* On the tester vout carries the pad and 5 pF, but not the node's 1 uA.
.param iload=0

* ---------------------------------------------------------------------------
* Tester timing
* ---------------------------------------------------------------------------
* Edge n of tclk starts at 5 ns + n tper. Every other tester signal moves
* 2 ns after an edge. start is sampled at edge nstart, and the count is read
* nread edges later.
.param tper=10n
.param tdrive=7n
.param tshift={tdrive+3*tper}
.param nstart=35
.param tstart={tdrive+(nstart-1)*tper}
.param nread={charged ? 180 : 300}
.param tread={tdrive+(nstart+nread-1)*tper}
.param tstop={tread+31*tper}
.param tmax={charged ? 0.02n : 0.05n}

* Window: 1 us at 100 MHz from a discharged vout. Near the threshold the
* window is wide, because en rises through the strap before the tank starts
* and vout droops by about 75 mV while en is held low for the window load.
.param low={charged ? 60 : 1}
.param high={charged ? 170 : 100}

* frame bit j, count first and least significant bit first
.func frame(j) {j < 10 ? 0 : (j < 20 ? floor(low/pow(2, j-10)) - 2*floor(low/pow(2, j-9))
+              : (j < 30 ? floor(high/pow(2, j-20)) - 2*floor(high/pow(2, j-19)) : 0))}
.func sdi_at(j) {tshift+j*tper}

* ---------------------------------------------------------------------------
* Tester, 50 ohm drivers
* ---------------------------------------------------------------------------
* vddio and test rise 2 ns in, so that the shifter powers up into its low
* state as in bench modes.
vioseq    io_drv     0  pwl(0 0 2n 0 3n {vio})
rioseq    io_drv     vddio    50
vtestpin  test_drv   0  pwl(0 0 2n 0 3n {vio})
rtestpin  test_drv   test     50

vtclk     tclk_drv   0  pulse(0 {vio} 5n 1n 1n 4n {tper})
rtclk     tclk_drv   tclk     50
vtrst     trst_drv   0  pwl(0 0 {tdrive+2*tper} 0 {tdrive+2*tper+1n} {vio})
rtrst     trst_drv   trst_n   50
vstartpin start_drv  0  pwl(0 0 {tstart} 0 {tstart+1n} {vio})
rstartpin start_drv  start    50

* shift: the window frame, then a second frame that reads it back after the
* count
vshift    shift_drv  0  pwl(0 0 {tshift} 0 {tshift+1n} {vio}
+                           {tshift+30*tper} {vio} {tshift+30*tper+1n} 0
+                           {tread} 0 {tread+1n} {vio} {tread+30*tper} {vio} {tread+30*tper+1n} 0)
rshift    shift_drv  shift    50

vsdi      sdi_drv    0  pwl(0 0
+   {sdi_at(10)} 0                    {sdi_at(10)+1n} {vio*frame(10)}
+   {sdi_at(11)} {vio*frame(10)}      {sdi_at(11)+1n} {vio*frame(11)}
+   {sdi_at(12)} {vio*frame(11)}      {sdi_at(12)+1n} {vio*frame(12)}
+   {sdi_at(13)} {vio*frame(12)}      {sdi_at(13)+1n} {vio*frame(13)}
+   {sdi_at(14)} {vio*frame(13)}      {sdi_at(14)+1n} {vio*frame(14)}
+   {sdi_at(15)} {vio*frame(14)}      {sdi_at(15)+1n} {vio*frame(15)}
+   {sdi_at(16)} {vio*frame(15)}      {sdi_at(16)+1n} {vio*frame(16)}
+   {sdi_at(17)} {vio*frame(16)}      {sdi_at(17)+1n} {vio*frame(17)}
+   {sdi_at(18)} {vio*frame(17)}      {sdi_at(18)+1n} {vio*frame(18)}
+   {sdi_at(19)} {vio*frame(18)}      {sdi_at(19)+1n} {vio*frame(19)}
+   {sdi_at(20)} {vio*frame(19)}      {sdi_at(20)+1n} {vio*frame(20)}
+   {sdi_at(21)} {vio*frame(20)}      {sdi_at(21)+1n} {vio*frame(21)}
+   {sdi_at(22)} {vio*frame(21)}      {sdi_at(22)+1n} {vio*frame(22)}
+   {sdi_at(23)} {vio*frame(22)}      {sdi_at(23)+1n} {vio*frame(23)}
+   {sdi_at(24)} {vio*frame(23)}      {sdi_at(24)+1n} {vio*frame(24)}
+   {sdi_at(25)} {vio*frame(24)}      {sdi_at(25)+1n} {vio*frame(25)}
+   {sdi_at(26)} {vio*frame(25)}      {sdi_at(26)+1n} {vio*frame(26)}
+   {sdi_at(27)} {vio*frame(26)}      {sdi_at(27)+1n} {vio*frame(27)}
+   {sdi_at(28)} {vio*frame(27)}      {sdi_at(28)+1n} {vio*frame(28)}
+   {sdi_at(29)} {vio*frame(28)}      {sdi_at(29)+1n} {vio*frame(29)}
+   {sdi_at(30)} {vio*frame(29)}      {sdi_at(30)+1n} 0)
rsdi      sdi_drv    sdi      50

* Node pull-down on en, let go with start. From a discharged vout en is held
* low from the operating point on, as the tester holds it until atest is
* below 5 mV, so the gate bias gb starts at 0 V. Near the threshold the run
* starts from the operating point of bench startup, with en high, and en is
* pulled low 2 ns in for the window load.
.param held={charged ? 0 : 1}
vhold     hold       0  pwl(0 {held} 2n {held} 3n 1 {tstart} 1 {tstart+1n} 0)
shold     en         0  hold  0  enhold
.model enhold sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

* The fixture's tank kick has died away by the time en rises, so seeded tank
* noise starts the tank, from the start edge on. It has the density of the
* source of bench oscstart (0.67 uA per 10 ps sample) in 0.30 uA samples of
* 50 ps, within 2% of it at 1.5 GHz, because every sample costs about four
* simulator steps. The samples start 13 ps off the tester's grid.
inoise    xdut.clk   xdut.clkb  dc 0 trrandom(2 50p {tstart+13p} 0.30u 0)

* ---------------------------------------------------------------------------
* kick_test
* ---------------------------------------------------------------------------
* Equal thresholds keep the bridge from passing an unknown state, which
* Icarus takes as a second rising edge of tclk.
abridge   [tclk trst_n test shift sdi start pg_t]
+         [tclk_d trst_n_d test_d shift_d sdi_d start_d pg_t_d] pin_in
.model pin_in adc_bridge(in_low={vio/2} in_high={vio/2})

actl      [tclk_d trst_n_d test_d shift_d sdi_d start_d pg_t_d]
+         [done_d pass_d sdo_d] kick
* Output delay 1.25 ns. With 1 and 1.5 ns, trials stopped on a time step too
* small at an sdo edge, where the edge fell on another breakpoint (the noise
* samples, or the tester's 1 ns grid) within rounding.
.model kick d_cosim simulation="ivlng" sim_args=["$ROOT/build/kick_cosim.vvp"] delay=1.25n

adac      [done_d pass_d sdo_d] [done pass sdo] pin_out
.model pin_out dac_bridge(out_low=0 out_high={vio} t_rise=1n t_fall=1n)
cdone     done       0        100f
cpass     pass       0        100f
csdo      sdo        0        100f

.ic v(pg)=0 v(pg_t)=0

.csparam vio={vio}
.csparam tper={tper}
.csparam tstart={tstart}
.csparam tread={tread}
.csparam tstop={tstop}
.csparam tmax={tmax}
.csparam low={low}
.csparam high={high}

* ---------------------------------------------------------------------------
* Run and readout
* ---------------------------------------------------------------------------
* d_cosim can't restart Icarus, so the deck runs one transient only.
.control
save v(vout) v(pg) v(pg_t) v(en) v(done) v(pass) v(sdo)
tran $&tmax $&tstop

let window_low = $&low
let window_high = $&high
print window_low window_high

* levels at the start edge and at the end
let tedge = $&tstart + 8n
meas tran vout_start_v find v(vout) at=$&tedge
meas tran vout_end_v find v(vout) at=$&tstop
meas tran en_end_v find v(en) at=$&tstop

* pg_t rise, and the count kick_test must report for it
let half = $&vio / 2
let t_pgt = -1
meas tran t_pgt when v(pg_t)=$&half rise=1
if t_pgt > 0
  let t_pgt_ns = (t_pgt - tedge) * 1e9
  print t_pgt_ns
else
  echo pg_t did not rise
end
if t_pgt > tedge
  meas tran vout_pg_v find v(vout) when v(pg)=0.5 rise=1
  let pgt_cycles = floor((t_pgt - tedge - 0.5n) / $&tper) + 2
  print pgt_cycles
end

* done and pass before the readout, then the frame (count, low, high),
* least significant bit first, 1 ns before each shift edge
let tlast = $&tread + 6n
meas tran done_level find v(done) at=$&tlast
meas tran pass_level find v(pass) at=$&tlast
let done_seen = done_level gt half
let pass_seen = pass_level gt half
echo "done = $&done_seen"
echo "pass = $&pass_seen"

let bits = vector(30)
let index = 0
while index < 30
  let tsample = $&tread + 7n + index * $&tper
  meas tran sdo_level find v(sdo) at=$&tsample
  let bits[index] = sdo_level gt half
  let index = index + 1
end
let weights = 2 ^ vector(10)
let count = 10 * mean(bits[0,9] * weights)
let low_read = 10 * mean(bits[10,19] * weights)
let high_read = 10 * mean(bits[20,29] * weights)
if done_seen > 0
  print count low_read high_read
else
  echo count not read because kick_test is still counting
  let cycles_run = floor(($&tlast - tedge - 0.5n) / $&tper)
  print cycles_run
end
.endc
.end
