* ==============================================================================
* loop_filter.sp : loop capacitor on vctrl
* ==============================================================================
.subckt loop_filter vctrl vss

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
* 0.30 pF (14.1 um square at 1.5 fF/um2 plus the edge term) is a starting
* value. It is to be resized from the measured line gain so that K*I/C is
* about 0.16 at 600 MHz typical.
XCloop vctrl    vss      cap_cmim     w=14.1u l=14.1u

.ends loop_filter
