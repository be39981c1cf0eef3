deck
.control
op
alterparam a=1
reset
op
.endc
