deck asking for two threads
* ===========================================================================
*  two_threads.cir        deck that asks for two threads
* ===========================================================================
v1 in 0 1
r1 in 0 1k
.control
set num_threads=2
op
.endc
.end
