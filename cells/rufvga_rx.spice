* rufvga receive path

.include rufvga_eq.spice

.subckt rufvga_rx vdd vss inp inn outp outn vcm iref ieq clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh

* equaliser on its own 10 uA reference
xeq vdd vss inp inn eqp eqn vcm ieq bsel0 bsel1 bsel2 eq_cal eqo0 eqo1 eqo2 eqo3 eqo4 eqo5 eqoh eql0 eql1 eql2 eql3 eql4 eql5 eqlh rufvga_eq

* amplifier
xamp vdd vss eqp eqn outp outn vcm iref clk sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 trim0 trim1 trim2 trim3 trim4 trim5 half cmp_en cmp rufvga

.ends rufvga_rx
