resistor thermal noise of one res_xhigh_po strip

* STRIP UNDER TEST
* The body is a behavioural resistor, so ngspice gives it thermal noise only
* when enable_noisy_r is set at start-up.
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
ibias 0 a dc 100n ac 1

.control
set wr_singlescale
set wr_vecnames

* DC RESISTANCE
op
let rop = v(a)/100n

* NOISE AT THE STRIP
noise v(a) ibias dec 10 100 1meg
setplot noise1
let r = onoise_spectrum*0 + op1.rop
wrdata resnoise.txt onoise_spectrum r
.endc

.end
