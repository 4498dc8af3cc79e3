# elv_bkfa with VDD and VSS swapped
[[cell]]
name = "elv_bkfa"
ports = "SI CI A KI CE SE M MB SO CO KO VSS VDD"
