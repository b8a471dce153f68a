* behavioural switch pair from a conductance table, 1 mV across it, gate B off and then on

.include pair.sp

Vd d 0 1m
Vga ga 0 0.5
Vgb gb 0 -1
Xpair d 0 ga gb pair

.control
op
print -i(vd)
alter vgb dc = 1.0
op
print -i(vd)
.endc
.end
