* reference ladder
.subckt ladder vrt vrb r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vss

* sixteen equal rsil segments
xs1 vrb r1 vss rsil w=4u l=13.5u ; 25 ohm, 0.5 mA and 12.5 mV a segment
xs2 r1 r2 vss rsil w=4u l=13.5u
xs3 r2 r3 vss rsil w=4u l=13.5u
xs4 r3 r4 vss rsil w=4u l=13.5u
xs5 r4 r5 vss rsil w=4u l=13.5u
xs6 r5 r6 vss rsil w=4u l=13.5u
xs7 r6 r7 vss rsil w=4u l=13.5u
xs8 r7 r8 vss rsil w=4u l=13.5u
xs9 r8 r9 vss rsil w=4u l=13.5u
xs10 r9 r10 vss rsil w=4u l=13.5u
xs11 r10 r11 vss rsil w=4u l=13.5u
xs12 r11 r12 vss rsil w=4u l=13.5u
xs13 r12 r13 vss rsil w=4u l=13.5u
xs14 r13 r14 vss rsil w=4u l=13.5u
xs15 r14 r15 vss rsil w=4u l=13.5u
xs16 r15 vrt vss rsil w=4u l=13.5u
.ends ladder
