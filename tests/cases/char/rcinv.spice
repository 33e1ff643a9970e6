* ==================================================================================================
*  rcinv.spice
*  Planted inverter of known figures, not a library cell
* ==================================================================================================
* The output charges through 2.5 kohm from VDD and discharges through 10 kohm to VSS into the deck's load,
* so a swapped edge changes the delay by a factor of 4. The supply resistor and the input capacitor give
* the leakage and the pin capacitance in closed form.
.subckt rcinv A Y VDD VSS

* input pin
CIN A VSS 5f

* ideal inverting buffer
EU U VSS VDD A 1

* edge resistors, each conducting only in its own direction
BUP VDD Y I = max(V(U) - V(Y), 0) / 2.5k
BDN Y VSS I = max(V(Y) - V(U), 0) / 10k

* DC path for the operating point, 1e5 times the edge resistors
RY Y U 1G

* supply leakage
RL VDD VSS 1MEG
.ends rcinv
