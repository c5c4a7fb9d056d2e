* rufvga calibration logic for the receive path, through d_cosim
* The deck supplies .model cal d_cosim with the path of the compiled logic.

* logic inputs
acal_in [clk rst_n gain2 gain1 gain0 cmp through boost1 boost0] [dclk drst_n dgain2 dgain1 dgain0 dcmp dthrough dboost1 dboost0] cal_adc

* calibration logic
acal [dclk drst_n dgain2 dgain1 dgain0 dcmp dthrough dboost1 dboost0] [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcmp_en dcal_done deq_cal dbsel2 dbsel1 dbsel0 deqo5 deqo4 deqo3 deqo2 deqo1 deqo0 deqoh deql5 deql4 deql3 deql2 deql1 deql0 deqlh] cal

* logic outputs
acal_out [dsel7 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dcmp_en dcal_done deq_cal dbsel2 dbsel1 dbsel0 deqo5 deqo4 deqo3 deqo2 deqo1 deqo0 deqoh deql5 deql4 deql3 deql2 deql1 deql0 deqlh] [sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 trim5 trim4 trim3 trim2 trim1 trim0 half cmp_en cal_done eq_cal bsel2 bsel1 bsel0 eqo5 eqo4 eqo3 eqo2 eqo1 eqo0 eqoh eql5 eql4 eql3 eql2 eql1 eql0 eqlh] cal_dac

* bridges with 50 ps edges; in_low equals in_high so no level between reaches the logic as x
.model cal_adc adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p
.model cal_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
