* stand-in for the deck of signoff's logic check, of which only the wrdata line is read
.control
tran 1.66667e-08 4.5e-06 0 1.66667e-07
wrdata logic.0.txt v(x) v(y) v(cin) v(sum) v(cout)
.endc
.end
