# The bundling margins were sized on exactly these cells, so the flow may not resize, buffer or remove any
# of them. The signal nets are marked before the supply nets exist, and the instances only after their
# power pins are joined, because global_connect skips dont_touch instances and nets.
set_dont_touch [get_nets *]

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
