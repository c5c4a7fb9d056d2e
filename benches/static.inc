* rufvga static logic levels
* Logic levels are taken from the vdd net, so they follow a supply ramp.
* The bench sets code, trimcode, halfon and cmpon.

* gain code, thermometer on the select lines
esel0 sel0 0 vdd 0 {code>=0}
esel1 sel1 0 vdd 0 {code>=1}
esel2 sel2 0 vdd 0 {code>=2}
esel3 sel3 0 vdd 0 {code>=3}
esel4 sel4 0 vdd 0 {code>=4}
esel5 sel5 0 vdd 0 {code>=5}
esel6 sel6 0 vdd 0 {code>=6}
esel7 sel7 0 vdd 0 {code>=7}

* trim code, bit k of trimcode
etrim0 trim0 0 vdd 0 {trimcode-2*floor(trimcode/2)}
etrim1 trim1 0 vdd 0 {floor(trimcode/2)-2*floor(trimcode/4)}
etrim2 trim2 0 vdd 0 {floor(trimcode/4)-2*floor(trimcode/8)}
etrim3 trim3 0 vdd 0 {floor(trimcode/8)-2*floor(trimcode/16)}
etrim4 trim4 0 vdd 0 {floor(trimcode/16)-2*floor(trimcode/32)}
etrim5 trim5 0 vdd 0 {floor(trimcode/32)-2*floor(trimcode/64)}
ehalf half 0 vdd 0 {halfon}
ecmpen cmp_en 0 vdd 0 {cmpon}

* clock stopped high, comparator idle
eclk clkdrv 0 vdd 0 1
rclk clkdrv clk 50
