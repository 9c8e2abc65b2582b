.subckt comparator vdd vss inp inn pbias out
.ends comparator
