* Rated domain of the mode benches; written by python -m ogee.study domain, do not edit
* unit block at tt with its rail at VDD: worst-leak vector IN0=1 IN1=1 IN2=1 1.682e-09 A, least IN0=0 IN1=0 IN2=0 8.414e-10 A
.param domain_units = 5946
