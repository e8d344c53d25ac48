* Reference pi ladder of {{stages}} sections, each C/2n, R/n, C/2n
* The line has R = C = 1, so times come in units of CR and poles in 1/CR. Each point alters rdrv, cload and the
* input ramp. A point with R_T = 0 has the source on the near end itself, because a zero resistor is not allowed.

.param stages={{stages}}
.subckt pisec a b
c1 a 0 {0.5/stages}
r1 a b {1/stages}
c2 b 0 {0.5/stages}
.ends pisec

{{driver}}
{{sections}}
cload far 0 1

.control
set num_threads=1
set numdgt=12
{{points}}
.endc
.end
