// Shared pieces of the real-number model: noise generators and the parameter file

`timescale 1ns / 1ps

package chusplit_model_pkg;

  localparam int STEPS = 13;
  localparam int SHIFTS = 6;
  localparam int ELEMENTS = STEPS + SHIFTS;
  localparam real FULL_SCALE_V = 2.4;
  localparam real LSB_V = FULL_SCALE_V / 1024.0;
  localparam real PI = 3.14159265358979323846;

  // xorshift64 with Box-Muller, so that a seed gives the same noise in every run
  class noise_source;
    longint unsigned state;
    real spare;
    bit  has_spare;

    function new(input longint unsigned seed);
      reseed(seed);
    endfunction

    // splitmix64 of the seed, because xorshift needs a non-zero, well-mixed start
    function void reseed(input longint unsigned seed);
      longint unsigned z;
      z = seed + 64'h9E37_79B9_7F4A_7C15;
      z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
      z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
      z = z ^ (z >> 31);
      state = (z == 0) ? 64'h1 : z;
      has_spare = 1'b0;
      spare = 0.0;
    endfunction

    function longint unsigned word();
      state ^= state << 13;
      state ^= state >> 7;
      state ^= state << 17;
      return state;
    endfunction

    // Uniform in (0, 1), never exactly 0, so that the logarithm below is finite
    function real uniform();
      return (real'(word() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real gaussian();
      real radius;
      real angle;
      if (has_spare) begin
        has_spare = 1'b0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 2.0 * PI * uniform();
      spare = radius * $sin(angle);
      has_spare = 1'b1;
      return radius * $cos(angle);
    endfunction
  endclass

  // Parameters of both halves, in LSB referred to the input
  class model_parameters;
    real   weight [2][ELEMENTS];
    real   offset [2];
    real   comparator_noise [2];
    real   sampling_noise [2];
    string path;

    // Decimal number with optional sign, fraction and exponent
    static function bit is_number(input string word);
      int  i;
      int  mantissa_digits;
      int  exponent_digits;
      i = 0;
      mantissa_digits = 0;
      exponent_digits = 0;
      if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-"))
        i++;
      while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin
        i++;
        mantissa_digits++;
      end
      if (i < word.len() && word.getc(i) == ".") begin
        i++;
        while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin
          i++;
          mantissa_digits++;
        end
      end
      if (mantissa_digits == 0)
        return 1'b0;
      if (i < word.len() && (word.getc(i) == "e" || word.getc(i) == "E")) begin
        i++;
        if (i < word.len() && (word.getc(i) == "+" || word.getc(i) == "-"))
          i++;
        while (i < word.len() && word.getc(i) >= "0" && word.getc(i) <= "9") begin
          i++;
          exponent_digits++;
        end
        if (exponent_digits == 0)
          return 1'b0;
      end
      return i == word.len();
    endfunction

    static function void split(input string line, output string words[$]);
      string word;
      byte c;
      words.delete();
      word = "";
      for (int i = 0; i < line.len(); i++) begin
        c = line.getc(i);
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (word.len() > 0)
            words.push_back(word);
          word = "";
        end else
          word = {word, string'(c)};
      end
      if (word.len() > 0)
        words.push_back(word);
    endfunction

    // Empty string on success, else what is wrong with the file
    function string read(input string file_path);
      int    fd;
      int    line_number;
      int    half;
      int    count;
      int    index;
      string line;
      string words[$];
      string key;
      bit    seen [2][5];

      path = file_path;
      fd = $fopen(file_path, "r");
      if (fd == 0)
        return $sformatf("%s: cannot open", file_path);

      half = -1;
      line_number = 0;
      foreach (seen[h, k])
        seen[h][k] = 1'b0;

      while (!$feof(fd)) begin
        line = "";
        if ($fgets(line, fd) == 0)
          break;
        line_number++;
        split(line, words);
        if (words.size() == 0 || words[0].getc(0) == "#")
          continue;
        key = words[0];

        if (key == "half") begin
          if (words.size() != 2 || !(words[1] == "a" || words[1] == "b")) begin
            $fclose(fd);
            return $sformatf("%s:%0d: expected 'half a' or 'half b'", file_path, line_number);
          end
          half = words[1] == "a" ? 0 : 1;
          continue;
        end

        if (half < 0) begin
          $fclose(fd);
          return $sformatf("%s:%0d: '%s' before any 'half' line", file_path, line_number, key);
        end

        for (int i = 1; i < words.size(); i++)
          if (!is_number(words[i])) begin
            $fclose(fd);
            return $sformatf("%s:%0d: '%s' is not a number", file_path, line_number, words[i]);
          end

        case (key)
          "step":             count = STEPS;
          "shift":            count = SHIFTS;
          "offset":           count = 1;
          "comparator_noise": count = 1;
          "sampling_noise":   count = 1;
          default: begin
            $fclose(fd);
            return $sformatf("%s:%0d: unknown key '%s'", file_path, line_number, key);
          end
        endcase
        if (words.size() - 1 != count) begin
          $fclose(fd);
          return $sformatf("%s:%0d: %s needs %0d values, found %0d", file_path, line_number, key, count,
                           words.size() - 1);
        end

        index = key == "step" ? 0 : key == "shift" ? 1 : key == "offset" ? 2 : key == "comparator_noise" ? 3 : 4;
        if (seen[half][index]) begin
          $fclose(fd);
          return $sformatf("%s:%0d: second %s line for half %s", file_path, line_number, key, half ? "b" : "a");
        end
        seen[half][index] = 1'b1;

        case (key)
          "step": begin
            for (int k = 0; k < STEPS; k++)
              weight[half][k] = words[k + 1].atoreal();
          end
          "shift": begin
            for (int i = 0; i < SHIFTS; i++)
              weight[half][STEPS + i] = words[i + 1].atoreal();
          end
          "offset": begin
            offset[half] = words[1].atoreal();
          end
          "comparator_noise": begin
            comparator_noise[half] = words[1].atoreal();
          end
          default: begin
            sampling_noise[half] = words[1].atoreal();
          end
        endcase
      end
      $fclose(fd);

      foreach (seen[h, k])
        if (!seen[h][k])
          return $sformatf("%s: half %s has no %s line", file_path, h ? "b" : "a",
                           k == 0 ? "step" : k == 1 ? "shift" : k == 2 ? "offset" :
                           k == 3 ? "comparator_noise" : "sampling_noise");
      for (int h = 0; h < 2; h++) begin
        for (int e = 0; e < ELEMENTS; e++)
          if (weight[h][e] <= 0.0)
            return $sformatf("%s: half %s element %0d has weight %g", file_path, h ? "b" : "a", e, weight[h][e]);
        if (comparator_noise[h] < 0.0 || sampling_noise[h] < 0.0)
          return $sformatf("%s: half %s has a negative noise", file_path, h ? "b" : "a");
      end
      return "";
    endfunction
  endclass

endpackage
