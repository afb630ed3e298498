* ==============================================================================
* loop_filter.sp : loop capacitor on vctrl
* ==============================================================================
.subckt loop_filter vctrl vss

* ------------------------------------------------------------------------------
* Integrating capacitor
* ------------------------------------------------------------------------------
* 1.33 pF, 29.5 um square at 1.5 fF/um2 plus the edge term. The pump follows
* the line's starving current, so K*I/C stays within about 2 : 1 over bands
* and corners. This value puts it near 0.15 a cycle at 600 MHz typical, about
* 15 MHz of bandwidth, and keeps the worst case well under a tenth of f_ref.
XCloop vctrl    vss      cap_cmim     w=29.5u l=29.5u

* ------------------------------------------------------------------------------
* Wire load
* ------------------------------------------------------------------------------
* vctrl runs in metal3 past the pump, the capacitor, the preset switch and the
* monitor, 40 um at 0.23 fF/um as in delay_stage. The run on to line_bias is in
* that cell.
Cw_vctrl vctrl  vss      9.2f

.ends loop_filter
