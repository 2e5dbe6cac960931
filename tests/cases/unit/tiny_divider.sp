* uvula-ladder unit test: resistor divider under a 1 ns ramp
* ---------------------------------------------------------------------------
* tiny_divider.sp: kit-free deck for the session tests
* ---------------------------------------------------------------------------

v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
r2 b 0 1k

* b reaches a quarter volt at 0.5 ns; it never reaches 0.9 V
.control
tran 10p 2n
meas tran tcross when v(b)=0.25 rise=1
meas tran never when v(b)=0.9 rise=1
.endc
.end
