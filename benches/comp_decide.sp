* rufvga comparator decision at a small input

.param period=20n edge=100p vsmall=2m

* comparator, enabled
xdut inp inn clk cmp_en cmp vdd vss rufvga_comp
vvdd vdd 0 {vdd}
vvss vss 0 0
ven cmp_en 0 {vdd}

* clock: reset while high, evaluate while low
vclk clk 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})

* +2, -2, -2, +2 mV, each changed at a rising clock edge, about 1.1 V
vcm cm 0 1.1
vip sip cm pwl(0 {vsmall/2} {period-edge} {vsmall/2} {period} {-vsmall/2}
+ {3*period-edge} {-vsmall/2} {3*period} {vsmall/2})
vin sin cm pwl(0 {-vsmall/2} {period-edge} {-vsmall/2} {period} {vsmall/2}
+ {3*period-edge} {vsmall/2} {3*period} {-vsmall/2})
rip sip inp 1.3k
rin sin inn 1.3k
cip inp 0 350f
cin inn 0 350f

.option klu
.save v(cmp)

.control
set num_threads=1
tran 0.1n 80n

* Read cmp at the end of each evaluation
meas tran d1 find v(cmp) at=19.5n
meas tran d2 find v(cmp) at=39.5n
meas tran d3 find v(cmp) at=59.5n
meas tran d4 find v(cmp) at=79.5n

* Count the right decisions
let right = (d1 gt 0.9) + (d2 lt 0.9) + (d3 lt 0.9) + (d4 gt 0.9)
echo decide_right = $&right

shell sh -c "cat /proc/$$/stat >&2"
.endc
.end
