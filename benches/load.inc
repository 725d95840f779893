* output load: 5 pF and 1 Mohm to mid-supply

vmid mid 0 {vdd/2}
cload out 0 5p
rload out mid 1meg
