* Writes the saved nets on a 0.5 ns grid to frames.txt for bench/frames.py
.control
set num_threads=1
run
linearize
set wr_singlescale
set wr_vecnames
wrdata frames.txt all
.endc
