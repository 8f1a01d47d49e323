* clock buffer of the ADC around the stage (bench only)
.subckt bench_clock_buffer IN OUT VDD VSS
XN1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first stage of a clock-tree leaf buffer
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x the NMOS for equal edges
XN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output stage: 0.1-0.2 ns edges into hb_nov's input and 20 fF of route
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x the NMOS
.ends bench_clock_buffer
