* Sensor and its leads

* cx is the sensor capacitance; tc its drift per kelvin from 27 C
.subckt cdc_sensor EXC SNS cx=6p tc=0
csense EXC SNS {cx} tc1={tc}
clexc EXC 0 1p
clsns SNS 0 1p
.ends cdc_sensor
