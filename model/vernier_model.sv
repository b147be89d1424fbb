// Vernier real-number model
`timescale 1ns / 1ps

module vernier_model (
    input  logic [7:0] bank,
    input  real        frequency,
    output real        phase_deg,
    output real        loss_db,
    output real        return_in_db,
    output real        return_out_db
);

  localparam int BITS = 8;
  localparam int COLUMNS = 7 + 2 * (2 + 2 * BITS);
  localparam int MAX_POINTS = 64;
  localparam real Z0 = 50.0;
  localparam real PI = 3.14159265358979323846;

  // Column offsets in the parameter table
  localparam int FREQUENCY = 0;
  localparam int COIL_L = 1;
  localparam int COIL_Q = 2;
  localparam int COIL_IN = 3;
  localparam int COIL_OUT = 5;
  localparam int END_BANK = 7;
  localparam int MID_BANK = END_BANK + 2 + 2 * BITS;

  real table_values[0:MAX_POINTS*COLUMNS-1];
  int  points;
  bit  loaded;

  // Read the parameter table at time 0
  // The file holds one header line and then one row of COLUMNS values per
  // frequency, rising. A missing or short file stops the simulation.
  initial begin : read_parameters
    string path, header;
    int file, count, code;
    real value;

    loaded = 0;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "vernier_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "vernier_model: cannot open parameter file %s", path);
    code = $fgets(header, file);
    if (code == 0 || header.substr(0, 0) != "#")
      $fatal(1, "vernier_model: %s does not begin with its header line", path);

    count = 0;
    forever begin
      code = $fscanf(file, "%f", value);
      if (code != 1) break;
      if (count == MAX_POINTS * COLUMNS)
        $fatal(1, "vernier_model: %s holds more than %0d frequencies", path, MAX_POINTS);
      table_values[count] = value;
      count++;
    end
    if (!$feof(file))
      $fatal(1, "vernier_model: %s has a field that is not a number after value %0d", path, count);
    $fclose(file);

    if (count % COLUMNS != 0)
      $fatal(1, "vernier_model: %s is short, %0d values do not fill rows of %0d", path, count, COLUMNS);
    points = count / COLUMNS;
    if (points < 2)
      $fatal(1, "vernier_model: %s holds %0d frequencies, at least 2 needed", path, points);
    for (int point = 1; point < points; point++)
      if (table_values[point*COLUMNS+FREQUENCY] <= table_values[(point-1)*COLUMNS+FREQUENCY])
        $fatal(1, "vernier_model: frequencies in %s do not rise at row %0d", path, point + 1);
    $display("vernier_model: %0d frequencies from %s", points, path);
    loaded = 1;
  end

  // Interpolate one column linearly in frequency
  function automatic real at(input int column, input int point, input real weight);
    return table_values[point*COLUMNS+column] * (1.0 - weight)
         + table_values[(point+1)*COLUMNS+column] * weight;
  endfunction

  // Running ABCD matrix, complex parts written out
  real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im;

  // Append a shunt admittance y: A += B y, C += D y
  task automatic shunt(input real y_re, input real y_im);
    a_re = a_re + b_re * y_re - b_im * y_im;
    a_im = a_im + b_re * y_im + b_im * y_re;
    c_re = c_re + d_re * y_re - d_im * y_im;
    c_im = c_im + d_re * y_im + d_im * y_re;
  endtask

  // Append a series impedance z: B += A z, D += C z
  task automatic series(input real z_re, input real z_im);
    b_re = b_re + a_re * z_re - a_im * z_im;
    b_im = b_im + a_re * z_im + a_im * z_re;
    d_re = d_re + c_re * z_re - c_im * z_im;
    d_im = d_im + c_re * z_im + c_im * z_re;
  endtask

  function automatic real magnitude_db(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  always @(bank, frequency, loaded) begin : evaluate
    int point;
    real weight, omega, inductance, quality;
    real z_re, z_im;
    real end_re, end_im, mid_re, mid_im;
    real in_re, in_im, out_re, out_im;
    real den_re, den_im, den_mag2, num_re, num_im;
    real s21_re, s21_im, s11_re, s11_im, s22_re, s22_im;

    if (loaded) begin
      // Find the grid interval that holds the frequency
      if (frequency < table_values[FREQUENCY] || frequency > table_values[(points-1)*COLUMNS+FREQUENCY]) begin
        if (frequency > 0.0)
          $warning("vernier_model: %g Hz is outside the characterised grid", frequency);
        phase_deg = 0.0;
        loss_db = 0.0;
        return_in_db = 0.0;
        return_out_db = 0.0;
      end else begin
        point = 0;
        while (point < points - 2 && frequency > table_values[(point+1)*COLUMNS+FREQUENCY])
          point++;
        weight = (frequency - table_values[point*COLUMNS+FREQUENCY])
               / (table_values[(point+1)*COLUMNS+FREQUENCY] - table_values[point*COLUMNS+FREQUENCY]);
        omega = 2.0 * PI * frequency;

        // Coil: series L with its Q
        inductance = at(COIL_L, point, weight);
        quality = at(COIL_Q, point, weight);
        z_re = omega * inductance / quality;
        z_im = omega * inductance;

        // Banks: fixed part with every bit off, plus each bit that is on
        // A bit's off-state admittance is inside the fixed part, so an off
        // bit adds nothing and an on bit adds its difference from off.
        end_re = at(END_BANK, point, weight);
        end_im = at(END_BANK + 1, point, weight);
        mid_re = at(MID_BANK, point, weight);
        mid_im = at(MID_BANK + 1, point, weight);
        for (int k = 0; k < BITS; k++)
          if (bank[k]) begin
            end_re += at(END_BANK + 2 + 2*k, point, weight);
            end_im += at(END_BANK + 3 + 2*k, point, weight);
            mid_re += at(MID_BANK + 2 + 2*k, point, weight);
            mid_im += at(MID_BANK + 3 + 2*k, point, weight);
          end

        // Coil end capacitances join the bank at each node
        in_re = at(COIL_IN, point, weight);
        in_im = at(COIL_IN + 1, point, weight);
        out_re = at(COIL_OUT, point, weight);
        out_im = at(COIL_OUT + 1, point, weight);

        // Cascade end bank, coil, middle bank, coil, end bank
        a_re = 1.0; a_im = 0.0; b_re = 0.0; b_im = 0.0;
        c_re = 0.0; c_im = 0.0; d_re = 1.0; d_im = 0.0;
        shunt(end_re + in_re, end_im + in_im);
        series(z_re, z_im);
        shunt(out_re + mid_re + in_re, out_im + mid_im + in_im);
        series(z_re, z_im);
        shunt(out_re + end_re, out_im + end_im);

        // S-parameters into Z0
        den_re = a_re + b_re / Z0 + c_re * Z0 + d_re;
        den_im = a_im + b_im / Z0 + c_im * Z0 + d_im;
        den_mag2 = den_re * den_re + den_im * den_im;
        s21_re = 2.0 * den_re / den_mag2;
        s21_im = -2.0 * den_im / den_mag2;
        num_re = a_re + b_re / Z0 - c_re * Z0 - d_re;
        num_im = a_im + b_im / Z0 - c_im * Z0 - d_im;
        s11_re = (num_re * den_re + num_im * den_im) / den_mag2;
        s11_im = (num_im * den_re - num_re * den_im) / den_mag2;
        num_re = -a_re + b_re / Z0 - c_re * Z0 + d_re;
        num_im = -a_im + b_im / Z0 - c_im * Z0 + d_im;
        s22_re = (num_re * den_re + num_im * den_im) / den_mag2;
        s22_im = (num_im * den_re - num_re * den_im) / den_mag2;

        // Phase as a lag in [0, 360), the sign that vernier_rf reports
        // The lag is -arg(S21), so a larger bank word gives a larger phase.
        phase_deg = -$atan2(s21_im, s21_re) * 180.0 / PI;
        if (phase_deg < 0.0)
          phase_deg += 360.0;
        loss_db = -magnitude_db(s21_re, s21_im);
        return_in_db = -magnitude_db(s11_re, s11_im);
        return_out_db = -magnitude_db(s22_re, s22_im);
      end
    end
  end

endmodule
