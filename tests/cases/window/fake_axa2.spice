* stand-in adder and restoring inverter for the window bench's own arithmetic
* The adder's Cout takes the level high_110 in vector 110, high_111 in 111 and
* low_100 in 100, and its Sum is ideal. The inverter trips at the parameter trip.
.subckt reaxt_axa2_1 X Y Cin Sum Cout VDD VSS
BSUM Sum VSS V = V(VDD) * (V(X) > V(VDD)/2 ? (V(Y) > V(VDD)/2 ? 1 : 0) : (V(Y) > V(VDD)/2 ? 0 : 1))
BCOUT Cout VSS V = V(X) > V(VDD)/2 ? (V(Y) > V(VDD)/2 ? (V(Cin) > V(VDD)/2 ? high_111 : high_110) : low_100) : 0
.ends reaxt_axa2_1

.subckt reaxt_rinv_1 A Y VDD VSS
BY Y VSS V = V(VDD) * (0.5 - 0.5 * tanh((V(A) - trip) / 0.002))
.ends reaxt_rinv_1
