Supply filter strap beside its head
===================================

When the supply filter was moved under the isolbox to shorten its vddt
connection, the Metal1 strap that joins its vdd head to the ring stayed
where it had been, 0.7 um left of the head. LVS reported that port vdd
lacked one rppd end.

The filter's left end now lies under the ring's corner, and the strap is
drawn from the head to the ring at that end.
