module brdyn_route ();
  wire br_hsinv_1__N__phase3__offset0p00__A;
  wire br_hsinv_1__N__phase3__offset0p00__Y;
  br_hsinv_1 br_hsinv_1__N__phase3__offset0p00 (.A(br_hsinv_1__N__phase3__offset0p00__A), .Y(br_hsinv_1__N__phase3__offset0p00__Y));
  br_hsinv_1 br_hsinv_1__FS__phase3__offset0p42 (.A(br_hsinv_1__N__phase3__offset0p00__A), .Y(br_hsinv_1__N__phase3__offset0p00__Y));
endmodule
