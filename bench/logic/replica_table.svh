// ------------------------------------------------------------------
// replica_table.svh  comparator decisions of the replica over the code
// ------------------------------------------------------------------
// Included inside a testbench module. Each line of the file is a code and
// the comparator's decision at that code, 32 lines in all.

  task automatic load_table(input string option, output logic [31:0] bits);
    string path;
    int    file, code, value, count;
    bits = 'x;
    if (!$value$plusargs({option, "=%s"}, path)) $fatal(1, "no +%s", option);
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    count = 0;
    while ($fscanf(file, "%d %d\n", code, value) == 2) begin
      if (code < 0 || code > 31 || value < 0 || value > 1) $fatal(1, "%s: bad line", path);
      bits[code] = value[0];
      count++;
    end
    $fclose(file);
    if (count != 32 || $isunknown(bits)) $fatal(1, "%s: %0d lines, 32 expected", path, count);
  endtask
