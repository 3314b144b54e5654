* Small block for the LEF writer's tests
.subckt lef_block VDD VSS IN
+ OUT
R1 IN OUT 1k
.ends lef_block
