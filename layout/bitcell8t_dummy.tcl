# bitcell8t_dummy: the bitcell script with its dummy variant; run by `make layout`

set variant dummy
source layout/bitcell8t.tcl
