* supplies, reference and trim code 01 shared by the benches

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vref vref_source 0 {vdd/2}
rref vref_source vref 1k
vtrim0 trim0_source 0 {vdd}
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
