deck
.control
tran 2n 25.8u 0 5n
.endc
