* rc_step.sp  RC step with a 1 us time constant, for settle_post
* ==============================================================================
* A 10 V step charges 100 pF through 10 kOhm, so v(out) in volts reads as an
* output current in uA that rises to 10 with tau = 1 us. Every column is that node.
* ==============================================================================

Vstep   in     0      PWL(0 0 1n 10)
Rcharge in     out    10k
Cload   out    0      100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10n 60u 0 10n
let isnk1 = v(out)
let isnk2 = v(out)
let isnk3 = v(out)
let isnk4 = v(out)
let isrc1 = v(out)
let isrc2 = v(out)
let isrc3 = v(out)
let isrc4 = v(out)
wrdata restart.txt isnk1 isnk2 isnk3 isnk4 isrc1 isrc2 isrc3 isrc4
.endc

.end
