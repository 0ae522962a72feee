module model_top;

  localparam int MAX_PARTS = 256;

  loop_model #(.MAX_PARTS(MAX_PARTS)) model ();

  int parts, cycles, trace_every, watch_from;
  string parameters, out;

  logic held[MAX_PARTS], decided[MAX_PARTS];
  logic [63:0] word[MAX_PARTS];
  int bits_file[MAX_PARTS], trace_file[MAX_PARTS];
  real peak_o1[MAX_PARTS], peak_o2[MAX_PARTS], peak_x[MAX_PARTS], peak_fe[MAX_PARTS];

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    logic decision, fire, fb_en;
    logic [6:0] cint;
    logic [3:0] cfb;
    int summary;

    if (!$value$plusargs("parts=%d", parts)) parts = 1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 1000;
    if (!$value$plusargs("parameters=%s", parameters)) parameters = "";
    if (!$value$plusargs("out=%s", out)) out = ".";
    if (!$value$plusargs("trace_every=%d", trace_every)) trace_every = 0;
    if (!$value$plusargs("watch_from=%d", watch_from)) watch_from = 0;

    model.load(parts, parameters);

    for (int p = 0; p < parts; p++) begin
      held[p] = 1'b0;
      decided[p] = 1'b0;
      word[p] = 64'd0;
      peak_o1[p] = 0.0;
      peak_o2[p] = 0.0;
      peak_x[p] = 0.0;
      peak_fe[p] = 0.0;
      bits_file[p] = $fopen($sformatf("%s/part%03d.bits", out, p), "w");
      if (bits_file[p] == 0) $fatal(1, "model_top: cannot write in %s", out);
      if (trace_every > 0) begin
        trace_file[p] = $fopen($sformatf("%s/part%03d.trace", out, p), "w");
        $fwrite(trace_file[p], "cycle bit fe_v o1_v o2_v x_nm\n");
      end
    end

    for (int n = 0; n < cycles; n++) begin
      for (int p = 0; p < parts; p++) begin
        fb_en = model.setting[p][model.FB_EN] != 0.0;
        cint = 7'($rtoi(model.setting[p][model.CINT_CODE]));
        cfb = 4'($rtoi(model.setting[p][model.CFB_CODE]));

        // each part's bit register, as the logic holds it: no force until the first decision
        fire = decided[p] && fb_en;
        model.period(p, held[p], fire, fb_en, cint, cfb, decision);

        // bitstream: the held bit of each period, 64 to a line, first period leftmost
        word[p] = {word[p][62:0], held[p]};
        if (n % 64 == 63) $fwrite(bits_file[p], "%b\n", word[p]);

        if (trace_every > 0 && n % trace_every == 0)
          $fwrite(trace_file[p], "%0d %0d %.6e %.6e %.6e %.6e\n", n, held[p], model.fe[p], model.o1[p], model.o2[p],
                  model.x[p] * 1e9);
        if (n >= watch_from) begin
          if (magnitude(model.o1[p]) > peak_o1[p]) peak_o1[p] = magnitude(model.o1[p]);
          if (magnitude(model.o2[p]) > peak_o2[p]) peak_o2[p] = magnitude(model.o2[p]);
          if (magnitude(model.x[p]) > peak_x[p]) peak_x[p] = magnitude(model.x[p]);
          if (magnitude(model.fe[p]) > peak_fe[p]) peak_fe[p] = magnitude(model.fe[p]);
        end

        held[p] = decision;
        decided[p] = 1'b1;
      end
    end

    // the last partial line, then a closing count so a cut record can be told
    summary = $fopen($sformatf("%s/summary.txt", out), "w");
    for (int p = 0; p < parts; p++) begin
      for (int bit_index = cycles % 64 - 1; bit_index >= 0; bit_index--)
        $fwrite(bits_file[p], "%0d", word[p][bit_index]);
      if (cycles % 64 != 0) $fwrite(bits_file[p], "\n");
      $fwrite(bits_file[p], "end %0d\n", cycles);
      $fclose(bits_file[p]);
      if (trace_every > 0) $fclose(trace_file[p]);
      $fwrite(summary, "part %0d cycles %0d a_fb_g %.6e peak_o1_v %.6e peak_o2_v %.6e peak_x_nm %.6e peak_fe_v %.6e",
              p, cycles, model.setting[p][model.A_FB_G], peak_o1[p], peak_o2[p], peak_x[p] * 1e9, peak_fe[p]);
      $fwrite(summary, " clips1 %0d clips2 %0d stop_hits %0d o1_v %.6e o2_v %.6e x_nm %.6e\n",
              model.clips1[p], model.clips2[p], model.stop_hits[p], model.o1[p], model.o2[p], model.x[p] * 1e9);
    end
    $fclose(summary);
    $finish;
  end

endmodule
