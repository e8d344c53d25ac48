* Reference L ladder of {{stages}} sections, each R/n then C/n
* The line has R = C = 1, so times come in units of CR and poles in 1/CR. Each point alters rdrv, cload and the
* input ramp. A point with R_T = 0 has the source on the near end itself, because a zero resistor is not allowed.

.param stages={{stages}}
.subckt lsec a b
r1 a b {1/stages}
c1 b 0 {1/stages}
.ends lsec

{{driver}}
{{sections}}
cload far 0 1

.control
set num_threads=1
set numdgt=12
{{points}}
.endc
.end
