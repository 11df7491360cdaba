* BENCH SUPPLIES
* The reference has a supply of its own (Vrefsup), so the AVDD source counts only the IP's current.
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vrefsup refsup 0 {vdd}
Iref refsup iref 100u

* TERMINATION
* 50 ohm and 2 pF per side to AVDD, on top of the on-chip rppd loads
Rtp outp avdd 50
Rtn outn avdd 50
Ctp outp avdd 2p
Ctn outn avdd 2p
