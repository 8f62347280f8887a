* ---------------------------------------------------------------------------
* clamp.spice: two-junction shunt clamp on the pump output
* ---------------------------------------------------------------------------
* Diode-connected npn_05v5, the smallest kit emitter (1 x 1 um). Its 30 ohm
* emitter resistance and 0.84 mA knee keep the stack exponential up to the
* 300 uA needed at 1.90 V and 0 C, where the p+/n-well diode (knee near
* 48 nA/um2, n = 1.36) and the small pnp (rb + re of 535 ohm, knee 33 uA)
* flatten out. Each collector is its own deep n-well, tied to its base.
.subckt clamp vout vss
xupper    vout      vout      middle    vss       sky130_fd_pr__npn_05v5_W1p00L1p00
xlower    middle    middle    vss       vss       sky130_fd_pr__npn_05v5_W1p00L1p00
.ends clamp
