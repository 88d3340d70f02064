# The register read runs from addr to rdata within one clock, so the register port's pins share one edge.
set_io_pin_constraint -region left:* -pin_names {addr[*] wdata[*] we rdata[*]}
