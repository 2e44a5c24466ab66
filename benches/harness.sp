* Odiris with the board around it: every *_source node comes from the deck

* SUPPLY
Rsupply vdd_source vdd 0.2
Cdecouple vdd 0 200p

* PHOTODIODE MODEL
Cpd pd 0 0.35p

* CONTROL PINS
Rgc gc_source gc 1k
Rrearm rearm_source rearm 1k
Rcal cal_source cal 1k
Rtrim0 trim0_source trim0 1k
Rtrim1 trim1_source trim1 1k
Rtrim2 trim2_source trim2 1k
Rtrim3 trim3_source trim3 1k
Rtrim4 trim4_source trim4 1k
Rarm_th arm_th_source arm_th 10k

* LOADS
Cstop stop 0 1p
Ccrossing crossing 0 50f

Xdut pd vdd 0 iref gc arm_th rearm stop cal trim0 trim1 trim2 trim3 trim4 crossing odiris
