deck
.control
dc vstep 0 1 1
.endc
