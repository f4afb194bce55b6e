# bitcell8t_replica: the bitcell script with its replica variant; run by `make layout`

set variant replica
source layout/bitcell8t.tcl
