* Hand-written: two nfet_min units sharing a substrate ring net.

.subckt group_of_two DA GA SA DB GB SB VSUB
XUA DA GA SA VSUB nfet_min
XUB DB GB SB VSUB nfet_min
.ends group_of_two
