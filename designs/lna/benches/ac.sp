LNA small-signal gain, bandwidth and output balance
.include ../lna.param

Vdd vdd 0 {vdd}
Ibcg vdd ibcg {i_cg_bias}
Ibcs vdd ibcs {i_cs_bias}
Vsrc src 0 dc 0 ac 1
Rsrc src in 50
Coutp outp 0 50f
Coutn outn 0 50f
Xlna in outp outn ibcg ibcs vdd 0 lna

.control
ac dec 200 10meg 20g
let gain = db((v(outp) - v(outn)) / v(in))
let balance = abs(db(v(outp) / v(outn)))
let phase_error = abs(180 - abs(ph(v(outp) / v(outn)) * 180 / pi))

* gain at 900 MHz
meas ac g900 find gain at=900meg

* upper -3 dB point, searched from the in-band peak upwards
meas ac gpeak max gain from=300meg to=1g
meas ac fpeak max_at gain from=300meg to=1g
let g3 = gpeak - 3
meas ac fcut when gain=g3 fall=1 from=$&fpeak
let f3 = fcut / 1e9

* balance over the band
meas ac worst_db max balance from=300meg to=1g
meas ac worst_deg max phase_error from=300meg to=1g

echo "gain_db = $&g900"
echo "f3db_ghz = $&f3"
echo "imbalance_db = $&worst_db"
echo "imbalance_deg = $&worst_deg"
.endc
.end
