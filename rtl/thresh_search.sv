module thresh_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       checked,
    input  logic       word_error,
    input  logic [5:0] thr_start,
    output logic [5:0] thr_code,
    output logic [5:0] lower,
    output logic [5:0] upper,
    output logic       busy,
    output logic       acquiring,
    output logic       done
);

  localparam int ACQUIRE_WORDS = 256;
  localparam int REACQUIRE_WORDS = 64;
  localparam int SETTLE_WORDS = 4;
  localparam int MEASURE_WORDS = 8;
  localparam int COUNT_WORDS = 128;
  localparam int POINTS = 4;
  localparam int TRIES = 6;
  localparam logic [7:0] FEWEST = 8'd4;
  localparam logic [7:0] MOST = 8'd120;
  localparam logic [7:0] DISTURBED = 8'd48;
  localparam logic [5:0] PROBE_STEP = 6'd8;

  // slopes in 1/256 of Q a code
  localparam logic [7:0] SLOPE_MIN = 8'd16;
  localparam logic [7:0] SLOPE_TRUSTED = 8'd32;
  localparam logic [7:0] SLOPE_NOMINAL = 8'd96;

  typedef enum logic [2:0] {IDLE, ACQUIRE, UP, DOWN, COUNT, FIT, MEET, CENTRE} state_t;

  state_t     state;
  logic [5:0] origin;
  logic [8:0] words;
  logic       failed;
  logic       last;
  logic       passed;
  logic       going_down;
  logic       side;

  // errored words at each code outward from the window edge
  logic [7:0] errors;
  logic [7:0] total;
  logic [7:0] taken;
  logic [6:0] taken_q;
  logic [7:0] previous;
  logic       range_end;
  logic       slipped;
  logic       cleared;
  logic       accept;
  logic       stop;
  logic [2:0] tried;
  logic       flat;
  logic [2:0] points;
  logic [8:0] sum_q;
  logic [6:0] first_q;
  logic [6:0] last_q;
  logic [5:0] first;

  // each side's line, index 1 being the upper (miss) side; mean Q in 1/256, centroid in half codes
  logic [1:0][2:0] found;
  logic [1:0][7:0] slope;
  logic [1:0][9:0] mean;
  logic [1:0][6:0] centroid;

  // slope and mean by shift and subtract
  logic        step;
  logic        dividing;
  logic [3:0]  bit_count;
  logic [11:0] quotient;
  logic [2:0]  remainder;
  logic [11:0] dividend;
  logic [2:0]  divisor;
  logic [3:0]  shifted;
  logic        fits;
  logic [11:0] next_quotient;

  // the lines meet where the Q gap between them, stepped a quarter code at a time, changes sign
  logic [1:0]  phase;
  logic [7:0]  position;
  logic signed [17:0] gap;
  logic [8:0]  closing;
  logic signed [17:0] addend;
  logic signed [8:0] difference;
  logic [7:0]  apart;
  logic [7:0]  common;
  logic        weighted;
  logic [1:0]  trusted;

  assign acquiring = state == ACQUIRE && !going_down;
  assign side      = !going_down;

  always_comb begin
    last   = words == 9'(SETTLE_WORDS + MEASURE_WORDS - 1);
    passed = !failed && !(words >= 9'(SETTLE_WORDS) && word_error);
  end

  // close of each count
  always_comb begin
    total     = errors + 8'(word_error);
    taken     = total > MOST ? MOST : total == 8'd0 ? 8'd1 : total;
    taken_q   = tail_q(taken);
    range_end = going_down ? thr_code == 6'd0 : thr_code == 6'd63;
    slipped   = tried == 3'd0 && total > DISTURBED;
    cleared   = points != 3'd0 && total < FEWEST && !range_end;
    if (points == 3'd0) begin
      // A side that reaches its last code short of FEWEST keeps that count, or one if there was
      // none, except that no miss at all at code 63 leaves the upper side empty.
      accept = total >= FEWEST || ((tried == 3'(TRIES - 1) || range_end) && !(side && range_end && total == 8'd0));
      stop   = range_end || total > MOST || tried == 3'(TRIES - 1);
    end else begin
      // A count that does not rise is kept once, and a second in a row ends the side, so that codes
      // where the threshold stops moving add few points.
      accept = total <= MOST && (total > previous || !flat);
      stop   = range_end || !accept || tried == 3'(TRIES - 1);
    end
    if (accept && points == 3'(POINTS - 1)) stop = 1'b1;
  end

  always_comb begin
    if (!step) begin
      dividend = first_q > last_q ? 12'({first_q - last_q, 3'd0}) : 12'd0;
      divisor  = points > 3'd1 ? points - 3'd1 : 3'd1;
    end else begin
      dividend = {sum_q, 3'd0};
      divisor  = points != 3'd0 ? points : 3'd1;
    end
    shifted       = {remainder, quotient[11]};
    fits          = shifted >= {1'b0, divisor};
    next_quotient = {quotient[10:0], fits};

    // A slope from three or four counts of 128 words is good to about 0.05 of Q a code, so the sides
    // are weighted by their slopes only where both have three points or more, both slopes reach
    // SLOPE_TRUSTED, and one is more than twice the other. A flatter side comes from codes where the
    // threshold stops moving, and its slope serves neither side.
    trusted[0] = found[0] >= 3'd2 && slope[0] >= SLOPE_TRUSTED;
    trusted[1] = found[1] >= 3'd2 && slope[1] >= SLOPE_TRUSTED;
    closing    = 9'(slope[0]) + 9'(slope[1]);
    difference = signed'(9'(slope[1])) - signed'(9'(slope[0]));
    apart      = difference < 0 ? 8'(-difference) : 8'(difference);
    weighted   = trusted[0] && trusted[1] && found[0] >= 3'd3 && found[1] >= 3'd3 && 10'(apart) * 10'd3 > 10'(closing);
    if (trusted[0] && trusted[1]) common = closing[8:1];
    else if (trusted[1]) common = slope[1];
    else if (trusted[0]) common = slope[0];
    else common = SLOPE_NOMINAL;
    if (phase == 2'd1) addend = position >= {centroid[1], 1'b0} ? -18'(closing >> 1) : 18'({slope[1], 1'b0});
    else addend = -18'(closing);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      origin     <= '0;
      thr_code   <= '0;
      lower      <= '0;
      upper      <= '0;
      words      <= '0;
      failed     <= 1'b0;
      going_down <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      errors     <= '0;
      previous   <= '0;
      tried      <= '0;
      flat       <= 1'b0;
      points     <= '0;
      sum_q      <= '0;
      first_q    <= '0;
      last_q     <= '0;
      first      <= '0;
      found      <= '0;
      slope      <= '0;
      mean       <= '0;
      centroid   <= '0;
      step       <= 1'b0;
      dividing   <= 1'b0;
      bit_count  <= '0;
      quotient   <= '0;
      remainder  <= '0;
      phase      <= '0;
      position   <= '0;
      gap        <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        state      <= ACQUIRE;
        origin     <= thr_start;
        thr_code   <= thr_start;
        lower      <= thr_start;
        upper      <= thr_start;
        words      <= '0;
        failed     <= 1'b0;
        going_down <= 1'b0;
        busy       <= 1'b1;
        points     <= '0;
        sum_q      <= '0;
        previous   <= '0;
        tried      <= '0;
        flat       <= 1'b0;
        errors     <= '0;
        dividing   <= 1'b0;
      end else if (state == FIT) begin

        // slope from the first and last points, then the mean Q
        if (!dividing) begin
          quotient  <= dividend;
          remainder <= '0;
          bit_count <= 4'd12;
          dividing  <= 1'b1;
        end else begin
          remainder <= fits ? shifted[2:0] - divisor : shifted[2:0];
          quotient  <= next_quotient;
          bit_count <= bit_count - 4'd1;
          if (bit_count == 4'd1) begin
            dividing <= 1'b0;
            step     <= !step;
            if (!step) begin
              slope[side] <= next_quotient < 12'(SLOPE_MIN) ? SLOPE_MIN :
                             next_quotient > 12'd255 ? 8'd255 : next_quotient[7:0];
            end else begin
              mean[side]     <= next_quotient[9:0];
              found[side]    <= points;
              centroid[side] <= going_down ? 7'({first, 1'b0}) - 7'(points) + 7'd1
                                           : 7'({first, 1'b0}) + 7'(points) - 7'd1;
              points         <= '0;
              sum_q          <= '0;
              previous       <= '0;
              tried          <= '0;
              flat           <= 1'b0;
              if (!going_down) begin
                state      <= ACQUIRE;
                going_down <= 1'b1;
              end else begin
                state <= MEET;
                phase <= '0;
              end
            end
          end
        end

      end else if (state == MEET) begin
        case (phase)

          2'd0: begin
            phase    <= 2'd1;
            gap      <= 18'(signed'({1'b0, mean[1]}) - signed'({1'b0, mean[0]})) <<< 2;
            position <= {centroid[0], 1'b0};
            if (!weighted) begin
              slope[0] <= common;
              slope[1] <= common;
            end
            // An upper side left empty saw no miss at all at code 63, so misses stay far rarer than
            // crossings there, as on a short channel, and the code goes to the top.
            if (found[1] == 3'd0) begin
              state    <= CENTRE;
              words    <= '0;
              thr_code <= 6'd63;
            end
          end

          // the gap at the lower centroid, from the upper line's slope across the window a half code
          // at a time, less half a step so that the walk below stops at the nearest quarter code
          2'd1: begin
            gap <= gap + addend;
            if (position >= {centroid[1], 1'b0}) begin
              phase    <= 2'd2;
              position <= {centroid[0], 1'b0};
            end else begin
              position <= position + 8'd2;
            end
          end

          default: begin
            if (gap < 0 || position >= {centroid[1], 1'b0}) begin
              state    <= CENTRE;
              words    <= '0;
              thr_code <= 6'((9'(position) + 9'd2) >> 2);
            end else begin
              gap      <= gap + addend;
              position <= position + 8'd1;
            end
          end
        endcase

      end else if (checked) begin
        case (state)

          // let the cdr lock at the start code, again before the downward leg
          ACQUIRE: begin
            words <= words + 9'd1;
            if (words == 9'(going_down ? REACQUIRE_WORDS - 1 : ACQUIRE_WORDS - 1)) begin
              words <= '0;
              if (!going_down) begin
                state <= UP;
              end else if (origin == 6'd0) begin
                state <= COUNT;
              end else begin
                state    <= DOWN;
                thr_code <= origin - 6'd1;
              end
            end
          end

          // upward leg; the first failure or code 63 ends it
          UP: begin
            words  <= words + 9'd1;
            failed <= !passed;
            if (last) begin
              words  <= '0;
              failed <= 1'b0;
              if (!passed && thr_code == origin) begin
                // no window at this origin, so probe PROBE_STEP codes higher, wrapping past 63,
                // because a short channel's window can lie wholly above the start code
                state    <= ACQUIRE;
                origin   <= origin + PROBE_STEP;
                thr_code <= origin + PROBE_STEP;
                lower    <= origin + PROBE_STEP;
                upper    <= origin + PROBE_STEP;
              end else if (passed && thr_code != 6'd63) begin
                upper    <= thr_code;
                thr_code <= thr_code + 6'd1;
              end else begin
                // counts start at the last clean code, so that a steep side still gives three points
                if (passed) upper <= thr_code;
                else thr_code <= thr_code - 6'd1;
                state <= COUNT;
              end
            end
          end

          // downward leg; the first failure or code 0 ends it
          DOWN: begin
            words  <= words + 9'd1;
            failed <= !passed;
            if (last) begin
              words  <= '0;
              failed <= 1'b0;
              if (passed && thr_code != 6'd0) begin
                lower    <= thr_code;
                thr_code <= thr_code - 6'd1;
              end else begin
                if (passed) lower <= thr_code;
                else thr_code <= thr_code + 6'd1;
                state <= COUNT;
              end
            end
          end

          // from the window edge outward until the count stops rising
          COUNT: begin
            words <= words + 9'd1;
            if (words >= 9'(SETTLE_WORDS) && word_error) errors <= errors + 8'd1;
            if (words == 9'(SETTLE_WORDS + COUNT_WORDS - 1)) begin
              words  <= '0;
              errors <= '0;
              tried  <= tried + 3'd1;
              if (slipped) begin
                // The walk found this code clean, so a count this high means that the cdr slipped,
                // and the side is walked again from the origin after the cdr has settled.
                state    <= ACQUIRE;
                thr_code <= origin;
                tried    <= '0;
              end else if (cleared) begin
                // Errors that fade outward belong to the other mode (a start code at the crossing
                // edge of a short channel), so the walk goes on outward from the next code.
                if (going_down) begin
                  state    <= DOWN;
                  thr_code <= thr_code - 6'd1;
                end else begin
                  state    <= UP;
                  thr_code <= thr_code + 6'd1;
                end
                tried    <= '0;
                points   <= '0;
                sum_q    <= '0;
                previous <= '0;
                flat     <= 1'b0;
              end else begin
                if (accept) begin
                  previous <= taken;
                  flat     <= points != 3'd0 && taken <= previous;
                  points   <= points + 3'd1;
                  sum_q    <= sum_q + 9'(taken_q);
                  last_q   <= taken_q;
                  if (points == 3'd0) begin
                    first   <= thr_code;
                    first_q <= taken_q;
                  end
                end
                if (!stop) begin
                  thr_code <= going_down ? thr_code - 6'd1 : thr_code + 6'd1;
                end else begin
                  state    <= FIT;
                  step     <= 1'b0;
                  thr_code <= origin;
                end
              end
            end
          end

          // let the cdr settle at the balanced code before tracking starts
          CENTRE: begin
            words <= words + 9'd1;
            if (words == 9'(REACQUIRE_WORDS - 1)) begin
              state <= IDLE;
              busy  <= 1'b0;
              done  <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end
  end

  // Q in 1/32 for a count of errored words out of COUNT_WORDS, each word taken as 64 chances of an
  // error, so the inverse gaussian tail of 1 - (1 - count / 128) ^ (1 / 64)
  function automatic logic [6:0] tail_q(input logic [7:0] count);
    case (count)
      8'd1: tail_q = 7'd117;
      8'd2: tail_q = 7'd112;
      8'd3: tail_q = 7'd108;
      8'd4: tail_q = 7'd105;
      8'd5: tail_q = 7'd103;
      8'd6: tail_q = 7'd102;
      8'd7: tail_q = 7'd100;
      8'd8: tail_q = 7'd99;
      8'd9: tail_q = 7'd98;
      8'd10: tail_q = 7'd97;
      8'd11: tail_q = 7'd96;
      8'd12: tail_q = 7'd95;
      8'd13: tail_q = 7'd94;
      8'd14: tail_q = 7'd93;
      8'd15, 8'd16: tail_q = 7'd92;
      8'd17: tail_q = 7'd91;
      8'd18, 8'd19: tail_q = 7'd90;
      8'd20, 8'd21: tail_q = 7'd89;
      8'd22, 8'd23: tail_q = 7'd88;
      8'd24, 8'd25: tail_q = 7'd87;
      8'd26, 8'd27: tail_q = 7'd86;
      8'd28, 8'd29: tail_q = 7'd85;
      8'd30, 8'd31, 8'd32: tail_q = 7'd84;
      8'd33, 8'd34: tail_q = 7'd83;
      8'd35, 8'd36, 8'd37: tail_q = 7'd82;
      8'd38, 8'd39, 8'd40: tail_q = 7'd81;
      8'd41, 8'd42, 8'd43: tail_q = 7'd80;
      8'd44, 8'd45, 8'd46: tail_q = 7'd79;
      8'd47, 8'd48, 8'd49, 8'd50: tail_q = 7'd78;
      8'd51, 8'd52, 8'd53: tail_q = 7'd77;
      8'd54, 8'd55, 8'd56: tail_q = 7'd76;
      8'd57, 8'd58, 8'd59, 8'd60: tail_q = 7'd75;
      8'd61, 8'd62, 8'd63, 8'd64: tail_q = 7'd74;
      8'd65, 8'd66, 8'd67: tail_q = 7'd73;
      8'd68, 8'd69, 8'd70, 8'd71: tail_q = 7'd72;
      8'd72, 8'd73, 8'd74, 8'd75: tail_q = 7'd71;
      8'd76, 8'd77, 8'd78, 8'd79: tail_q = 7'd70;
      8'd80, 8'd81, 8'd82: tail_q = 7'd69;
      8'd83, 8'd84, 8'd85, 8'd86: tail_q = 7'd68;
      8'd87, 8'd88, 8'd89, 8'd90: tail_q = 7'd67;
      8'd91, 8'd92, 8'd93: tail_q = 7'd66;
      8'd94, 8'd95, 8'd96, 8'd97: tail_q = 7'd65;
      8'd98, 8'd99, 8'd100: tail_q = 7'd64;
      8'd101, 8'd102, 8'd103: tail_q = 7'd63;
      8'd104, 8'd105, 8'd106: tail_q = 7'd62;
      8'd107, 8'd108: tail_q = 7'd61;
      8'd109, 8'd110, 8'd111: tail_q = 7'd60;
      8'd112, 8'd113: tail_q = 7'd59;
      8'd114, 8'd115: tail_q = 7'd58;
      8'd116, 8'd117: tail_q = 7'd57;
      8'd118, 8'd119: tail_q = 7'd56;
      8'd120: tail_q = 7'd55;
      default: tail_q = 7'd0;
    endcase
  endfunction

endmodule
