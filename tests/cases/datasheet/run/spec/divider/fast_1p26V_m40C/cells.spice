* prescaler, extracted by Magic
.subckt prescaler vdd vss inp inn mc mcb outp outn nb
.ends prescaler
* counters
.subckt counters a b
.ends counters
