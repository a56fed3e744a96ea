set cf_w 9
set cx_w [expr 2*5]
