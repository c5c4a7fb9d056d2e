* rufvga equaliser static logic levels
* Levels follow the vdd net. The bench sets boost, eqcal, eqocode, eqohalf, eqlcode and eqlhalf.

* boost code, thermometer on the select lines
ebsel0 bsel0 0 vdd 0 {boost>=1}
ebsel1 bsel1 0 vdd 0 {boost>=2}
ebsel2 bsel2 0 vdd 0 {boost>=3}
eeqcal eq_cal 0 vdd 0 {eqcal}

* output trim word
eeqo0 eqo0 0 vdd 0 {eqocode-2*floor(eqocode/2)}
eeqo1 eqo1 0 vdd 0 {floor(eqocode/2)-2*floor(eqocode/4)}
eeqo2 eqo2 0 vdd 0 {floor(eqocode/4)-2*floor(eqocode/8)}
eeqo3 eqo3 0 vdd 0 {floor(eqocode/8)-2*floor(eqocode/16)}
eeqo4 eqo4 0 vdd 0 {floor(eqocode/16)-2*floor(eqocode/32)}
eeqo5 eqo5 0 vdd 0 {floor(eqocode/32)-2*floor(eqocode/64)}
eeqoh eqoh 0 vdd 0 {eqohalf}

* LP-node trim word
eeql0 eql0 0 vdd 0 {eqlcode-2*floor(eqlcode/2)}
eeql1 eql1 0 vdd 0 {floor(eqlcode/2)-2*floor(eqlcode/4)}
eeql2 eql2 0 vdd 0 {floor(eqlcode/4)-2*floor(eqlcode/8)}
eeql3 eql3 0 vdd 0 {floor(eqlcode/8)-2*floor(eqlcode/16)}
eeql4 eql4 0 vdd 0 {floor(eqlcode/16)-2*floor(eqlcode/32)}
eeql5 eql5 0 vdd 0 {floor(eqlcode/32)-2*floor(eqlcode/64)}
eeqlh eqlh 0 vdd 0 {eqlhalf}
