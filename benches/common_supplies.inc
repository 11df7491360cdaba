* Supplies, reference and output termination shared by the benches (included by each deck).
* The 100 uA reference is fed from a bench supply of its own (Vrefsup), so the AVDD source counts only
* the IP's current. Termination: 50 ohm and 2 pF per side to AVDD, on top of the on-chip rppd loads.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u
Rtp outp avdd 50
Rtn outn avdd 50
Ctp outp avdd 2p
Ctn outn avdd 2p
