run_jobs case, an error line with exit status 0
* ------------------------------------------------------------------------
* error_line.sp
* run_jobs test deck whose only fault is a line of the log
* ------------------------------------------------------------------------

v1  a 0 1.0
r1  a 0 1k

.control
set num_threads=1
op
wrdata out.txt no_such_vector
.endc

.end
