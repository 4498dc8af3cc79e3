# elv_bkfa with a port X that the registry does not have, as in ports_extra_pin.cdl and .v
[[cell]]
name = "elv_bkfa"
ports = "SI CI A KI CE SE M MB SO CO KO X VDD VSS"
