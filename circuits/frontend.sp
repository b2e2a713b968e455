* front end with wire estimates
.subckt frontend vinp vinn vrt vrb o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n vbn vbnh vcas vcc vss

* input buffer and ladder
xin vinp vinn bufp bufn vbnh vcc vss inbuf
xlad vrt vrb r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vss ladder

* preamplifier row
xp1 bufp bufn r1 r15 o1p o1n vcas vbn vcc vss preamp
xp2 bufp bufn r2 r14 o2p o2n vcas vbn vcc vss preamp
xp3 bufp bufn r3 r13 o3p o3n vcas vbn vcc vss preamp
xp4 bufp bufn r4 r12 o4p o4n vcas vbn vcc vss preamp
xp5 bufp bufn r5 r11 o5p o5n vcas vbn vcc vss preamp
xp6 bufp bufn r6 r10 o6p o6n vcas vbn vcc vss preamp
xp7 bufp bufn r7 r9 o7p o7n vcas vbn vcc vss preamp
xp8 bufp bufn r8 r8 o8p o8n vcas vbn vcc vss preamp
xp9 bufp bufn r9 r7 o9p o9n vcas vbn vcc vss preamp
xp10 bufp bufn r10 r6 o10p o10n vcas vbn vcc vss preamp
xp11 bufp bufn r11 r5 o11p o11n vcas vbn vcc vss preamp
xp12 bufp bufn r12 r4 o12p o12n vcas vbn vcc vss preamp
xp13 bufp bufn r13 r3 o13p o13n vcas vbn vcc vss preamp
xp14 bufp bufn r14 r2 o14p o14n vcas vbn vcc vss preamp
xp15 bufp bufn r15 r1 o15p o15n vcas vbn vcc vss preamp

* wire estimates
* The input lines run 600 um along the row at about 0.2 fF/um, each tap line 50 um, each output 30 um to its sampler.
cwbp bufp vss 120f
cwbn bufn vss 120f
cwr1 r1 vss 10f
cwr2 r2 vss 10f
cwr3 r3 vss 10f
cwr4 r4 vss 10f
cwr5 r5 vss 10f
cwr6 r6 vss 10f
cwr7 r7 vss 10f
cwr8 r8 vss 10f
cwr9 r9 vss 10f
cwr10 r10 vss 10f
cwr11 r11 vss 10f
cwr12 r12 vss 10f
cwr13 r13 vss 10f
cwr14 r14 vss 10f
cwr15 r15 vss 10f
cwo1p o1p vss 6f
cwo1n o1n vss 6f
cwo2p o2p vss 6f
cwo2n o2n vss 6f
cwo3p o3p vss 6f
cwo3n o3n vss 6f
cwo4p o4p vss 6f
cwo4n o4n vss 6f
cwo5p o5p vss 6f
cwo5n o5n vss 6f
cwo6p o6p vss 6f
cwo6n o6n vss 6f
cwo7p o7p vss 6f
cwo7n o7n vss 6f
cwo8p o8p vss 6f
cwo8n o8n vss 6f
cwo9p o9p vss 6f
cwo9n o9n vss 6f
cwo10p o10p vss 6f
cwo10n o10n vss 6f
cwo11p o11p vss 6f
cwo11n o11n vss 6f
cwo12p o12p vss 6f
cwo12n o12n vss 6f
cwo13p o13p vss 6f
cwo13n o13n vss 6f
cwo14p o14p vss 6f
cwo14n o14n vss 6f
cwo15p o15p vss 6f
cwo15n o15n vss 6f
.ends frontend
