// kedrin_ctrl for ngspice's d_cosim under Icarus (simulation="ivlng").
// ivlng takes the ports in the order declared here, inputs first, and each port must be 32 bits or fewer, so the
// 55 outputs leave in three vectors. Every vector ascends, so d_cosim's nodes run in[0] .. in[29], then
// out[0] .. out[14], code_a[0] .. code_a[19], code_b[0] .. code_b[19]:
//   in[0] hk_clk       in[1] rst_n          in[2] ref_div16        in[3 + b] samp[b]
//   in[8] vd_fast      in[9] vd_slow        in[10] skew_we         in[11 + b] skew_phase[b]
//   in[14 + b] skew_code[b]                 in[19] band_force_en   in[20 + b] band_force[b]
//   in[21 + k] out_en[k]
//   out[b] band[b]     out[2] preset        out[3] pfd_en          out[3 + k] gate[k]
//   out[12] lock       out[13] lor          out[14] cal_fail
//   code_a[5(k - 1) + b] code k bit b, k = 1 .. 4, and code_b[5(k - 5) + b] code k bit b, k = 5 .. 8 (Gray)
// where b counts from each field's least significant bit and k from 1.

`timescale 1ns / 1ps

module kedrin_ctrl_cosim (
    input  wire [0:29] in,
    output wire [0:14] out,
    output wire [0:19] code_a,
    output wire [0:19] code_b
);

  wire [29:0] inputs;
  wire [14:0] controls;
  wire [39:0] codes;
  for (genvar i = 0; i < 30; i++) assign inputs[i] = in[i];
  for (genvar i = 0; i < 15; i++) assign out[i] = controls[i];
  for (genvar i = 0; i < 20; i++) begin
    assign code_a[i] = codes[i];
    assign code_b[i] = codes[20 + i];
  end

  kedrin_ctrl control (
      .hk_clk(inputs[0]),
      .rst_n(inputs[1]),
      .ref_div16(inputs[2]),
      .samp(inputs[7:3]),
      .vd_fast(inputs[8]),
      .vd_slow(inputs[9]),
      .skew_we(inputs[10]),
      .skew_phase(inputs[13:11]),
      .skew_code(inputs[18:14]),
      .band_force_en(inputs[19]),
      .band_force(inputs[21:20]),
      .out_en(inputs[29:22]),
      .band(controls[1:0]),
      .preset(controls[2]),
      .pfd_en(controls[3]),
      .gate(controls[11:4]),
      .lock(controls[12]),
      .lor(controls[13]),
      .cal_fail(controls[14]),
      .code1(codes[4:0]),
      .code2(codes[9:5]),
      .code3(codes[14:10]),
      .code4(codes[19:15]),
      .code5(codes[24:20]),
      .code6(codes[29:25]),
      .code7(codes[34:30]),
      .code8(codes[39:35])
  );

endmodule
