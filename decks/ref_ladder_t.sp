* Reference T ladder of {{stages}} sections, each R/2n, C/n, R/2n
* The line has R = C = 1, so times come in units of CR and poles in 1/CR. Each point alters rdrv, cload and the
* input ramp. A point with R_T = 0 has the source on the near end itself, because a zero resistor is not allowed.

.param stages={{stages}}
.subckt tsec a b
r1 a m {0.5/stages}
c1 m 0 {1/stages}
r2 m b {0.5/stages}
.ends tsec

{{driver}}
{{sections}}
cload far 0 1

.control
set num_threads=1
set numdgt=12
{{points}}
.endc
.end
