* two sections, one calling the other
.lib outer
.param corner_factor=1
* a comment and an indented card are left out
  .param skipped=1
.include "parts/first.spice"
.lib 'models_nested.lib' inner
.endl outer

.lib inner
.include parts/second.spice
.endl inner
