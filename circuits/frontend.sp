* front end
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

.ends frontend
