.subckt tapbuf in inb out outb vdd vss

* input inverters, one on each tap of the pair
* Each tap carries eight nmos and four pmos fins, the gate load that the ring's bands were fitted on.
* All 24 one-fin devices of the pair take part in each crossing, so their offsets average.
Nna1 mid in vss vss nmos_rvt l=20n nfin=1 $ 2:1 against the pmos, as the ring's taps swing to vring only
Nna2 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna3 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna4 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna5 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna6 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna7 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nna8 mid in vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa1 mid in vdd vdd pmos_rvt l=20n nfin=1 $ half the nmos fins, see the nmos
Npa2 mid in vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa3 mid in vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npa4 mid in vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

Nnb1 midb inb vss vss nmos_rvt l=20n nfin=1 $ 2:1 against the pmos, as the ring's taps swing to vring only
Nnb2 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb3 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb4 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb5 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb6 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb7 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nnb8 midb inb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npb1 midb inb vdd vdd pmos_rvt l=20n nfin=1 $ half the nmos fins, see the nmos
Npb2 midb inb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npb3 midb inb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Npb4 midb inb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

* latch across the pair
* It holds mid and midb apart until the falling tap's pmos overcomes it, so both nodes flip together
* at the same point on both edges of the pair, and duty barely moves with vring.
Nxna1 mid midb vss vss nmos_rvt l=20n nfin=1 $ three fins, weak enough for four input pmos fins to flip
Nxna2 mid midb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxna3 mid midb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxpa1 mid midb vdd vdd pmos_rvt l=20n nfin=1 $ equal to the latch nmos
Nxpa2 mid midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxpa3 mid midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxnb1 midb mid vss vss nmos_rvt l=20n nfin=1 $ three fins, weak enough for four input pmos fins to flip
Nxnb2 midb mid vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxnb3 midb mid vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxpb1 midb mid vdd vdd pmos_rvt l=20n nfin=1 $ equal to the latch nmos
Nxpb2 midb mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nxpb3 midb mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

* output inverters
* mid falls through an nmos whose gate reaches vring only and rises through a pmos driven to vss,
* so the output pmos is five fins against three to bring out's rise level with outb's fall.
Nona1 out mid vss vss nmos_rvt l=20n nfin=1 $ three fins drive four combiner gates, the divider input and the wire
Nona2 out mid vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nona3 out mid vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopa1 out mid vdd vdd pmos_rvt l=20n nfin=1 $ five fins, see above
Nopa2 out mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopa3 out mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopa4 out mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopa5 out mid vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nonb1 outb midb vss vss nmos_rvt l=20n nfin=1 $ three fins drive four combiner gates, the divider input and the wire
Nonb2 outb midb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nonb3 outb midb vss vss nmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopb1 outb midb vdd vdd pmos_rvt l=20n nfin=1 $ five fins, see above
Nopb2 outb midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopb3 outb midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopb4 outb midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average
Nopb5 outb midb vdd vdd pmos_rvt l=20n nfin=1 $ one fin a line so the offsets average

* output latch, keeps out and outb in step
Nyna out outb vss vss nmos_rvt l=20n nfin=1 $ one fin, a tenth of the output drive
Nypa out outb vdd vdd pmos_rvt l=20n nfin=1 $ one fin, a tenth of the output drive
Nynb outb out vss vss nmos_rvt l=20n nfin=1 $ one fin, a tenth of the output drive
Nypb outb out vdd vdd pmos_rvt l=20n nfin=1 $ one fin, a tenth of the output drive

Cmid mid vss {0.15f*cscale*wscale}
Cmidb midb vss {0.15f*cscale*wscale}
.ends
