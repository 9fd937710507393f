`define SAMPLE_CELLS
`include "sync_top.v"
