# elv_bkfa whose ports string is never closed
[[cell]]
name = "elv_bkfa"
ports = "SI CI A KI CE SE M MB SO CO KO VDD VSS
