Front end with gain control on: differential offset at the output select

* FRONT END AND ITS LOAD
.include $ROOT/benches/tia_frontend.sp

* With the timing comparator on the shaper, the operating point at ss_cold failed through gmin
* and source stepping on some decks. 1 TOhm from every node to ground lets it converge and moves
* the margins by less than 0.03 deg.
.option rshunt=1e12
* With the default sparse solver the operating point of one mismatch seed at ss_cold failed
* through gmin and source stepping and the transient op. KLU reaches it, and a 3 us transient
* from gc low to gc high settles to the same offsets (7.23 mV at the select, 35.56 mV at the TIA).
.option klu

Vdd vdd 0 {vdd}
Vgc_on gc_on 0 {vdd}
Xon pd outp outn routp routn selp seln gc_on vdd frontend
Ipd 0 pd 0

.control
op
let offset = v(selp) - v(seln)
let offset_gc_on_mv = abs(offset)*1000
let replica_cm_v = (v(routp) + v(routn))/2
let tia_offset_mv = (v(outp) - v(outn))*1000
echo "offset_gc_on_mv = $&offset_gc_on_mv"
echo "tia_offset_gc_on_mv = $&tia_offset_mv"
echo "replica_cm_v = $&replica_cm_v"
.endc
.end
