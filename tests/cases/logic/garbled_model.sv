// Model cut short in its port list
`timescale 1ns/1ps

module herd_model (
    input  real        vinp,
    input  real        vinn,
    input  real        offset_v,
    input  logic [5:0] trim,
    input  logic       short_inputs,
    input  logic       fb_open
