// reference_selected driven inside but not a port
module enable_select (enable, power_good, vctrl, reference_clock, select_reference, clock_out, vco_enabled, vco_selected);
  input enable;
  input power_good;
  input vctrl;
  input reference_clock;
  input select_reference;
  output clock_out;
  output vco_enabled;
  output vco_selected;
  wire reference_selected;
  wire enable_n;
  wire vco_enable;
  wire vco_clock;
  wire clock_selected;

  sky130_fd_sc_hd__nand2_1 enable_nand (
    .A(enable),
    .B(power_good),
    .Y(enable_n)
  );
  sky130_fd_sc_hd__inv_2 enable_inverter (
    .A(enable_n),
    .Y(vco_enable)
  );
  urchin_vco u_vco (
    .VCTRL(vctrl),
    .EN(vco_enable),
    .OUT(vco_clock)
  );
  sky130_fd_sc_hd__mux2_1 clock_mux (
    .A0(vco_clock),
    .A1(reference_clock),
    .S(select_reference),
    .X(clock_selected)
  );
  sky130_fd_sc_hd__clkbuf_8 u_clock_buffer (
    .A(clock_selected),
    .X(clock_out)
  );
  sky130_fd_sc_hd__buf_4 u_enabled_buffer (
    .A(vco_enable),
    .X(vco_enabled)
  );
  sky130_fd_sc_hd__inv_8 u_vco_selected_driver (
    .A(select_reference),
    .Y(vco_selected)
  );
  sky130_fd_sc_hd__buf_4 u_reference_selected_buffer (
    .A(select_reference),
    .X(reference_selected)
  );
endmodule
