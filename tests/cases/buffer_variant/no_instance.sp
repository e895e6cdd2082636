* Stand-in deck without a buffer
Vdd vdd 0 1.8
Xcore vdd 0 a b cdc_core
.end
