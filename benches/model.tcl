# Real-number model against the transistors

set root [pwd]
set dir $env(SIGNOFF_DIR)
set python [file join $root build venv bin python]
set reference [file join $dir reference]
file mkdir $reference

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} {
        fail "[file tail $path] is missing (in [file dirname $path])"
    }
}

# Run the bank and coil blocks and reduce them to the model's parameters
source [file join $root benches model_blocks.tcl]
if {[catch {model_parameters $root $dir $python} result]} {
    fail $result
}
lassign $result parameters output
puts $output

# Run the transistor reference and its table through the trim bench
# The trim bench works in its own folder, so its state files stand alone.
puts "model: transistor reference in $reference"
set env(SIGNOFF_DIR) $reference
set status [catch {exec tclsh [file join $root benches trim.tcl] 2>@1} output]
set env(SIGNOFF_DIR) $dir
foreach line [split $output "\n"] {
    puts "reference: $line"
}
if {$status} {
    fail "the transistor reference failed"
}
set table [file join $reference trim_table.hex]
need $table

# Write the testbench that runs the model over every table entry
set bench [file join $dir model_tb.sv]
set file [open $bench w]
puts $file {`timescale 1ns / 1ps

module model_tb;
  logic [7:0] bank;
  real frequency, phase_deg, loss_db, return_in_db, return_out_db;
  logic [7:0] table_words[0:127];
  string table_path, out_path;
  int out;

  vernier_model dut (.bank(bank), .frequency(frequency), .phase_deg(phase_deg), .loss_db(loss_db),
                     .return_in_db(return_in_db), .return_out_db(return_out_db));

  initial begin
    if (!$value$plusargs("table=%s", table_path)) $fatal(1, "model_tb: no +table=PATH given");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=PATH given");
    for (int entry = 0; entry < 128; entry++) table_words[entry] = 8'bx;
    $readmemh(table_path, table_words);
    for (int entry = 0; entry < 128; entry++)
      if ($isunknown(table_words[entry])) $fatal(1, "model_tb: table entry %0d is missing", entry);
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %s", out_path);
    frequency = 2.1e9;
    for (int entry = 0; entry < 128; entry++) begin
      bank = table_words[entry];
      #1;
      $fdisplay(out, "%0d %0d %.6f %.6f %.6f %.6f", entry, bank, phase_deg, loss_db, return_in_db, return_out_db);
    end
    $fclose(out);
    $finish;
  end
endmodule}
close $file

# Run the model in Icarus
puts "model: running the model over the 128 table entries"
set image [file join $dir model_tb.vvp]
set run [file join $dir model_run.txt]
file delete $run
if {[catch {exec iverilog -g2012 -o $image $bench [file join $root model vernier_model.sv] 2>@1} output]} {
    fail "iverilog failed: $output"
}
if {[catch {exec vvp -n $image +model_params=$parameters +table=$table +out=$run 2>@1} output]} {
    fail "the model run failed: $output"
}
puts $output
if {[regexp -line {^(?:ERROR|FATAL|WARNING|.*error).*$} $output line]} {
    fail "the model run reported: $line"
}
need $run

# Compare the model with the transistors entry by entry
if {[catch {exec $python -m vernier_rf.model compare $reference $run 2>@1} output]} {
    fail "comparison failed: $output"
}
puts $output
