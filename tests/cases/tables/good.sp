run_jobs case, a plain divider
* ------------------------------------------------------------------------
* good.sp
* run_jobs test deck that ends cleanly
* ------------------------------------------------------------------------

v1  a 0 1.0
r1  a b 1k
r2  b 0 1k

.control
set num_threads=1
op
print v(b)
.endc

.end
