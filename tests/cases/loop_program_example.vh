// loop bench start: one and a half steps below the carry between 127 and 128
`define PROGRAM_CASH   126
`define PROGRAM_COIN   0
`define PROGRAM_BAND   1
`define PROGRAM_RUN_AT 12
`define PROGRAM_TRACE  "loop_trace.txt"
