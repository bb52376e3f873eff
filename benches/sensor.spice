* Sensor and its leads

* cx is the sensor capacitance; tc its drift per kelvin from 27 C
* cexc and csns are the EXC and SNS leads' capacitances to ground
.subckt cdc_sensor EXC SNS cx=6p tc=0 cexc=1p csns=1p
csense EXC SNS {cx} tc1={tc}
clexc EXC 0 {cexc}
clsns SNS 0 {csns}
.ends cdc_sensor
