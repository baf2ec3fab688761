Dunrail loop stability testbench
.include ../spice/dunrail.spice
.param vdd=1.8 fast=1 iload=1m

* SOURCES
* The operating point is checked before the AC runs, because the bias has no supply ramp here.
vsupply supply 0 {vdd}
rsupply supply vin 0.5
vref refsource 0 0.9
rref refsource ref 10k
ven ensource 0 {vdd}
ren ensource en 1k
vmode modesource 0 {fast*vdd}
rmode modesource mode 1k

* LOAD
iload vout 0 {iload}

* PROBES
* Double injection at FB, where the outer loop is cut, and at X, where the loop through Cc and M9 is
* cut as well. Each probe has a series voltage source and a shunt current source; one is active a run.
vinject_fb fb_forward fb_return dc 0 ac 0
iinject_fb 0 fb_forward dc 0 ac 0
vinject_x x_forward x_return dc 0 ac 0
iinject_x 0 x_forward dc 0 ac 0

xdut vin 0 vout ref en mode x_return x_forward fb_return fb_forward dunrail_open

.control
set wr_singlescale
set wr_vecnames
op
let vout_op = v(vout)
print vout_op
if (vout_op < 1.1) | (vout_op > 1.3)
  echo "Error: the operating point does not regulate, so the AC runs mean nothing"
end

alter @vinject_fb[acmag] = 1
ac dec 40 1k 1g
let vf = v(fb_forward)
let vr = v(fb_return)
wrdata fb_v.txt vf vr
alter @vinject_fb[acmag] = 0
alter @iinject_fb[acmag] = 1
ac dec 40 1k 1g
let if = 1 - i(vinject_fb)
let ir = -i(vinject_fb)
wrdata fb_i.txt if ir
alter @iinject_fb[acmag] = 0

alter @vinject_x[acmag] = 1
ac dec 40 1k 1g
let vf = v(x_forward)
let vr = v(x_return)
wrdata x_v.txt vf vr
alter @vinject_x[acmag] = 0
alter @iinject_x[acmag] = 1
ac dec 40 1k 1g
let if = 1 - i(vinject_x)
let ir = -i(vinject_x)
wrdata x_i.txt if ir

echo "pm_fb_deg pm fb_v.txt fb_i.txt" > figures.txt
echo "pm_x_deg pm x_v.txt x_i.txt" >> figures.txt
echo "pm_deg lower pm_fb_deg pm_x_deg" >> figures.txt
echo "gm_fb_db gm fb_v.txt fb_i.txt" >> figures.txt
echo "gm_x_db gm x_v.txt x_i.txt" >> figures.txt
echo "gm_db lower gm_fb_db gm_x_db" >> figures.txt
echo "ugf_hz ugf fb_v.txt fb_i.txt" >> figures.txt
echo "ugf_x_hz ugf x_v.txt x_i.txt" >> figures.txt
.endc
.end
