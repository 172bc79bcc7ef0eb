* Made-up corner file for the cache tests: each section reaches its own file and a shared one
.LIB mos_tt
.param corner=1
  .include tt_only.lib
  .include shared.lib
.ENDL mos_tt

.LIB mos_ss
.param corner=2
  .include ss_only.lib
  .include shared.lib
.ENDL mos_ss

.LIB mos_gone
  .include absent.lib
.ENDL mos_gone
