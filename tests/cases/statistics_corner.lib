* a corner file in the kit's layout, with one typical section and its two variants
.LIB dev_tt
  .param dev_vth = 0.5
  .include dev_mod.lib
.ENDL dev_tt

.LIB dev_tt_mismatch
  .param dev_vth = 0.5
  .include dev_mismatch.lib
  .include dev_mod_mismatch.lib
.ENDL dev_tt_mismatch

.LIB dev_tt_stat
  .param dev_vth_norm = 0.5
  .include dev_stat.lib
  .include dev_mod.lib
.ENDL dev_tt_stat
