sense_input_cap: input capacitance of the drawn column's RBL and VREF pins

* Each pin is ramped from VDD - 0.2 V to VDD - 0.4 V at 2 V/ns, about a
* read's slew, while the other sits at VDD - 0.3 V, and its capacitance is
* the source's current over the slew at VDD - 0.3 V. Precharge is off and SAE
* low, as between the end of precharge and SAE.
.param slew=2e9

VDD vdd 0 {vdd}
VSS vss 0 0
VPRE pre_n 0 {vdd}
VSAE sae 0 0
VBYP bypass_n 0 {vdd}

Vrbl rbl 0 pwl(0 {vdd-0.2} 100p {vdd-0.2} 200p {vdd-0.4} 300p {vdd-0.2} 400p {vdd-0.2})
Vref vref 0 pwl(0 {vdd-0.3} 400p {vdd-0.3} 500p {vdd-0.2} 600p {vdd-0.2} 700p {vdd-0.4} 800p {vdd-0.4})

XDUT rbl vref sae pre_n bypass_n vss vdd vdd q vdd vss rf_sense
CLOAD q vss 10f

.control
tran 1p 800p
let mid = v(vdd)[0] - 0.3
meas tran i_rbl find i(Vrbl) when v(rbl)=$&mid fall=1
meas tran i_ref find i(Vref) when v(vref)=$&mid fall=1
let rbl_input_ff = 1e15 * abs(i_rbl) / 2e9
let vref_input_ff = 1e15 * abs(i_ref) / 2e9
echo rbl_input_ff = $&rbl_input_ff
echo vref_input_ff = $&vref_input_ff
.endc
.end
