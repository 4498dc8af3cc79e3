# The sender's channel on the left edge, the receiver's on the right.
set_io_pin_constraint -region left:* -pin_names {RIN AIN DIN[*] RESETN}
set_io_pin_constraint -region right:* -pin_names {ROUT AOUT DOUT[*]}
