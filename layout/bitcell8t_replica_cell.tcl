# bitcell8t_replica_cell: the bitcell script with its replica-cell variant; run by `make layout`

set variant replica_cell
source layout/bitcell8t.tcl
