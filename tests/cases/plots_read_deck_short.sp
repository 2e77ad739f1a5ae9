plots test deck without its retries
.control
run
.endc
.end
