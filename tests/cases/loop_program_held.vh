// code held at 127 for the decision-flip runs
`define PROGRAM_CASH   127
`define PROGRAM_COIN   0
`define PROGRAM_BAND   2
`define PROGRAM_RUN_AT 1000000000
`define PROGRAM_TRACE  "loop_trace.txt"
