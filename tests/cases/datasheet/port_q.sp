* port Q of a passive model, for the datasheet table's tests
.include $ROOT/spice/transformer.spice
iprim 0 prim dc 0 ac 1
xprim prim sec_p tap ct sec_n transformer
.end
