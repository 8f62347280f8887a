* ---------------------------------------------------------------------------
* spiral10n.spice: lumped 10 nH spiral, Q of 5 at 1 GHz
* ---------------------------------------------------------------------------
* Not a kit device, so it stays a plain series L and R. 12.6 ohm gives
* 2 pi f L / R = 5 at 1 GHz.

.subckt spiral10n a b
lcoil    a     mid    10n
rcoil    mid   b      12.6
.ends
