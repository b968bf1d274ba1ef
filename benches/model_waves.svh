// Waveform writer of the model benches' testbenches, included in the module after rclk, rdata,
// vdd, energy and the file handle waves are declared: RCLK and RDATA every 2 ps in the layout of
// an ngspice wrdata file, so that the same readout judges the model and the transistors, and
// finish_run(), which the stimulus calls one period after its last edge.

  // An unknown bit is written at half supply, so it never counts as either level.
  function automatic real level(input logic value);
    if (value === 1'b1)
      return vdd;
    if (value === 1'b0)
      return 0.0;
    return vdd / 2.0;
  endfunction

  // rows every 2 ps in the layout of an ngspice wrdata file
  initial begin
    waves = $fopen("model_waves.txt", "w");
    $fwrite(waves, "time rclk");
    for (int bit_index = 0; bit_index < 16; bit_index++)
      $fwrite(waves, " rdata%0d", bit_index);
    $fwrite(waves, "\n");
    forever begin
      $fwrite(waves, "%.6e %.4f", $realtime * 1.0e-9, level(rclk));
      for (int bit_index = 0; bit_index < 16; bit_index++)
        $fwrite(waves, " %.4f", level(rdata[bit_index]));
      $fwrite(waves, "\n");
      #0.002;
    end
  end

  task automatic finish_run();
    $fclose(waves);
    $display("energy_pj = %.6f", energy);
    $finish;
  endtask
