* ring13 free-running transient for the datasheet, $title
* netlist $netlist (sha256 $digest)

.lib $lib $process
.temp $temp
.include $netlist
.param vdd=$vdd

* SUPPLY AND CONTROL
VDD VDD 0 $vdd
VCTRL VCTRL 0 $vctrl
xdut VCTRL TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAPB0 TAPB1 TAPB2 TAPB3 TAPB4 TAPB5 TAPB6 TAPB7 TAPB8 TAPB9 TAPB10 TAPB11 TAPB12 PLLCLK VDD 0 ring13

* LOADS
$loads

* START
* The rest of the ring settles in the operating point, so no uic.
.ic v(xdut.na0)=0 v(xdut.nb0)=$vdd

.options noinit klu
.save $vectors

.control
* transient operating point off, so that a failed start ends in seconds
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
tran $step $tstop 0 $step
wrdata wave.txt $vectors
.endc
.end
