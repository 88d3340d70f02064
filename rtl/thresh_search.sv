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
  localparam int ORIGIN_WORDS = 64;
  localparam int REACQUIRE_WORDS = 64;
  localparam int WALK_SETTLE_WORDS = 8;
  localparam int MEASURE_WORDS = 8;
  localparam int SETTLE_WORDS = 32;
  localparam int COUNT_WORDS = 256;
  localparam int POINTS = 5;
  localparam int TRIES = 7;
  localparam int CONFIRM_TRIES = 2;
  localparam logic [8:0] FEWEST = 9'd8;
  localparam logic [8:0] MOST = 9'd240;
  localparam logic [8:0] DISTURBED = 9'd96;
  localparam logic [5:0] PROBE_STEP = 6'd8;
  localparam logic [5:0] CONFIRM_STEP = 6'd4;

  // slopes in 1/256 of Q a code
  localparam logic [7:0] SLOPE_MIN = 8'd16;
  localparam logic [7:0] SLOPE_NOMINAL = 8'd80;

  // bounds on the upper side's share of the closing slope, in 1/256
  localparam logic [7:0] SHARE_LOW = 8'd108;
  localparam logic [7:0] SHARE_HIGH = 8'd148;

  typedef enum logic [3:0] {IDLE, ACQUIRE, UP, DOWN, COUNT, FIT, MEET, CONFIRM, CENTRE} state_t;

  state_t     state;
  logic [5:0] origin;
  logic [8:0] words;
  logic       failed;
  logic       last;
  logic       passed;
  logic       going_down;
  logic       side;

  // errored words at each code outward from the window edge
  logic [8:0]  errors;
  logic [8:0]  total;
  logic [8:0]  taken;
  logic [6:0]  taken_q;
  logic [8:0]  previous;
  logic        range_end;
  logic        slipped;
  logic        cleared;
  logic        accept;
  logic        stop;
  logic [2:0]  tried;
  logic        flat;
  logic [2:0]  points;
  logic [9:0]  sum_q;
  logic [10:0] behind;
  logic [5:0]  first;

  // each side's line, index 1 being the upper (miss) side; mean Q in 1/256, centroid in half codes
  logic [1:0][2:0] found;
  logic [1:0][7:0] slope;
  logic [1:0][9:0] mean;
  logic [1:0][6:0] centroid;
  logic [1:0]      clipped;
  logic [1:0]      borrows;

  // least-squares slope and mean by shift and subtract
  logic        step;
  logic        dividing;
  logic [4:0]  bit_count;
  logic [16:0] quotient;
  logic [6:0]  remainder;
  logic [16:0] dividend;
  logic [6:0]  divisor;
  logic [7:0]  shifted;
  logic        fits;
  logic [16:0] next_quotient;
  logic [16:0] rise;
  logic [16:0] fall;

  // the lines meet where the Q gap between them, stepped a quarter code at a time, changes sign
  logic [2:0]  phase;
  logic [7:0]  position;
  logic signed [17:0] gap;
  logic [8:0]  closing;
  logic signed [17:0] addend;
  logic [16:0] share;
  logic [16:0] share_low;
  logic [16:0] share_high;
  logic [16:0] bound_low;
  logic [16:0] bound_high;

  // counts either side of the chosen code
  logic [5:0]  chosen;
  logic        probe_high;
  logic        low_errors;
  logic [1:0]  confirmed;
  logic [5:0]  probe_high_code;
  logic        move_up;
  logic        move_down;

  assign acquiring = state == ACQUIRE && !going_down;
  assign side      = !going_down;

  always_comb begin
    last   = words == 9'(WALK_SETTLE_WORDS + MEASURE_WORDS - 1);
    passed = !failed && !(words >= 9'(WALK_SETTLE_WORDS) && word_error);
    probe_high_code = chosen < 6'd63 - CONFIRM_STEP ? chosen + CONFIRM_STEP : 6'd63;
    move_up         = confirmed != 2'(CONFIRM_TRIES) && low_errors && total == 9'd0 && chosen != 6'd63;
    move_down       = confirmed != 2'(CONFIRM_TRIES) && !low_errors && total != 9'd0 && chosen != 6'd0;
  end

  // close of each count
  always_comb begin
    total     = errors + 9'(word_error);
    taken     = total > MOST ? MOST : total == 9'd0 ? 9'd1 : total;
    taken_q   = tail_q(taken);
    range_end = going_down ? thr_code == 6'd0 : thr_code == 6'd63;
    slipped   = tried == 3'd0 && total > DISTURBED;
    cleared   = points != 3'd0 && total < FEWEST && !range_end;
    if (points == 3'd0) begin
      // A side that reaches its last code short of FEWEST keeps that count, or one if there was
      // none, except that no miss at all at code 63 leaves the upper side empty.
      accept = total >= FEWEST || ((tried == 3'(TRIES - 1) || range_end) && !(side && range_end && total == 9'd0));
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
    // With the points at codes 0 to n - 1 outward, the least-squares fall of Q a code is
    // (12 V - 6 (n - 1) T) / (n (n^2 - 1)) for T the sum of Q and V the sum over the points of the Q
    // kept before each; here in 1/256 of Q, with Q in 1/32. V adds the registered sum, so that no
    // product follows the Q table within a clock.
    rise = 17'(sum_q) * 17'(points - 3'd1) * 17'd48;
    fall = 17'(behind) * 17'd96;
    if (!step) begin
      dividend = fall > rise ? fall - rise : 17'd0;
      case (points)
        3'd2: divisor = 7'd6;
        3'd3: divisor = 7'd24;
        3'd4: divisor = 7'd60;
        default: divisor = 7'd120;
      endcase
    end else begin
      dividend = 17'({sum_q, 3'd0});
      divisor  = points != 3'd0 ? 7'(points) : 7'd1;
    end
    shifted       = {remainder, quotient[16]};
    fits          = shifted >= {1'b0, divisor};
    next_quotient = {quotient[15:0], fits};

    borrows[0] = found[0] < 3'd2 || clipped[0];
    borrows[1] = found[1] < 3'd2 || clipped[1];
    closing    = 9'(slope[0]) + 9'(slope[1]);
    share      = 17'({slope[1], 8'd0});
    share_low  = 17'(closing) * 17'(SHARE_LOW);
    share_high = 17'(closing) * 17'(SHARE_HIGH);
    if (phase == 3'd3) addend = position >= {centroid[1], 1'b0} ? -18'(closing >> 1) : 18'({slope[1], 1'b0});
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
      behind     <= '0;
      first      <= '0;
      found      <= '0;
      slope      <= '0;
      mean       <= '0;
      centroid   <= '0;
      clipped    <= '0;
      step       <= 1'b0;
      dividing   <= 1'b0;
      bit_count  <= '0;
      quotient   <= '0;
      remainder  <= '0;
      phase      <= '0;
      bound_low  <= '0;
      bound_high <= '0;
      position   <= '0;
      gap        <= '0;
      chosen     <= '0;
      probe_high <= 1'b0;
      low_errors <= 1'b0;
      confirmed  <= '0;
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
        behind     <= '0;
        previous   <= '0;
        tried      <= '0;
        flat       <= 1'b0;
        errors     <= '0;
        dividing   <= 1'b0;
      end else if (state == FIT) begin

        // the slope where the side has two points or more, then the mean Q
        if (!dividing && !step && points < 3'd2) begin
          step <= 1'b1;
        end else if (!dividing) begin
          quotient  <= dividend;
          remainder <= '0;
          bit_count <= 5'd17;
          dividing  <= 1'b1;
        end else begin
          remainder <= fits ? 7'(shifted - {1'b0, divisor}) : shifted[6:0];
          quotient  <= next_quotient;
          bit_count <= bit_count - 5'd1;
          if (bit_count == 5'd1) begin
            dividing <= 1'b0;
            step     <= !step;
            if (!step) begin
              slope[side] <= next_quotient < 17'(SLOPE_MIN) ? SLOPE_MIN :
                             next_quotient > 17'd255 ? 8'd255 : next_quotient[7:0];
            end else begin
              mean[side]     <= next_quotient[9:0];
              found[side]    <= points;
              centroid[side] <= going_down ? 7'({first, 1'b0}) - 7'(points) + 7'd1
                                           : 7'({first, 1'b0}) + 7'(points) - 7'd1;
              points         <= '0;
              sum_q          <= '0;
              behind         <= '0;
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

          // A side cut short of POINTS points by the range end, or with one point, takes the other side's
          // slope, and two such sides a nominal one. Near code 0 at the slow process the crossing side's
          // counts flatten (21, 25, 52 and 70 of 256 at codes 3 to 0 at -20 C), so its own slope would
          // carry the code up.
          3'd0: begin
            phase <= 3'd1;
            if (borrows[0] && borrows[1]) begin
              slope[0] <= SLOPE_NOMINAL;
              slope[1] <= SLOPE_NOMINAL;
            end else if (borrows[0]) begin
              slope[0] <= slope[1];
            end else if (borrows[1]) begin
              slope[1] <= slope[0];
            end

            // An upper side left empty saw no miss at all at code 63, so misses stay far rarer than
            // crossings there, as on a short channel, and the code goes to the top.
            if (found[1] == 3'd0) begin
              state    <= CENTRE;
              words    <= '0;
              thr_code <= 6'd63;
            end
          end

          // Slopes from five counts of 256 words are good to about 0.03 of Q a code, too coarse to
          // weight the sides beyond a share of 0.42 to 0.58 of the closing slope.
          3'd1: begin
            phase      <= 3'd2;
            bound_low  <= share_low;
            bound_high <= share_high;
            gap        <= 18'(signed'({1'b0, mean[1]}) - signed'({1'b0, mean[0]})) <<< 2;
            position   <= {centroid[0], 1'b0};
          end

          3'd2: begin
            phase <= 3'd3;
            if (share > bound_high) begin
              slope[1] <= 8'(bound_high >> 8);
              slope[0] <= capped(closing - 9'(bound_high >> 8));
            end else if (share < bound_low) begin
              slope[1] <= 8'(bound_low >> 8);
              slope[0] <= capped(closing - 9'(bound_low >> 8));
            end
          end

          // the gap at the lower centroid, from the upper line's slope across the window a half code
          // at a time, less half a step so that the walk below stops at the nearest quarter code
          3'd3: begin
            gap <= gap + addend;
            if (position >= {centroid[1], 1'b0}) begin
              phase    <= 3'd4;
              position <= {centroid[0], 1'b0};
            end else begin
              position <= position + 8'd2;
            end
          end

          default: begin
            if (gap < 0 || position >= {centroid[1], 1'b0}) begin
              state      <= CONFIRM;
              words      <= '0;
              errors     <= '0;
              confirmed  <= '0;
              probe_high <= 1'b0;
              chosen     <= 6'((9'(position) + 9'd2) >> 2);
              thr_code   <= below(6'((9'(position) + 9'd2) >> 2));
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
            if (!going_down && words >= 9'(ACQUIRE_WORDS - ORIGIN_WORDS) && word_error) failed <= 1'b1;
            if (words == 9'(going_down ? REACQUIRE_WORDS - 1 : ACQUIRE_WORDS - 1)) begin
              words  <= '0;
              failed <= 1'b0;
              if (!going_down && (failed || word_error)) begin
                // The start code erred once the cdr had locked, so there is no window about it: probe
                // PROBE_STEP codes higher, wrapping past 63, since a short channel's window can lie
                // wholly above the start code.
                origin   <= origin + PROBE_STEP;
                thr_code <= origin + PROBE_STEP;
                lower    <= origin + PROBE_STEP;
                upper    <= origin + PROBE_STEP;
              end else if (!going_down) begin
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

          // From the window edge outward until the count stops rising, each count once the cdr has
          // followed the code. Then count at CONFIRM_STEP below and above the chosen code: errors on one
          // side alone move the code a step away from that side, and the pair is counted again, up to
          // CONFIRM_TRIES moves.
          COUNT, CONFIRM: begin
            words <= words + 9'd1;
            if (words >= 9'(SETTLE_WORDS) && word_error) errors <= errors + 9'd1;
            if (words == 9'(SETTLE_WORDS + COUNT_WORDS - 1)) begin
              words  <= '0;
              errors <= '0;
              if (state == COUNT) begin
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
                  behind   <= '0;
                  previous <= '0;
                  flat     <= 1'b0;
                end else begin
                  if (accept) begin
                    previous <= taken;
                    flat     <= points != 3'd0 && taken <= previous;
                    points   <= points + 3'd1;
                    sum_q    <= sum_q + 10'(taken_q);
                    behind   <= behind + 11'(sum_q);
                    if (points == 3'd0) first <= thr_code;
                  end
                  if (!stop) begin
                    thr_code <= going_down ? thr_code - 6'd1 : thr_code + 6'd1;
                  end else begin
                    state         <= FIT;
                    step          <= 1'b0;
                    thr_code      <= origin;
                    clipped[side] <= range_end && accept && points != 3'(POINTS - 1);
                  end
                end
              end else begin
                if (!probe_high) begin
                  probe_high <= 1'b1;
                  low_errors <= total != 9'd0;
                  thr_code   <= probe_high_code;
                end else begin
                  probe_high <= 1'b0;
                  if (move_up) begin
                    confirmed <= confirmed + 2'd1;
                    chosen    <= chosen + 6'd1;
                    thr_code  <= below(chosen + 6'd1);
                  end else if (move_down) begin
                    confirmed <= confirmed + 2'd1;
                    chosen    <= chosen - 6'd1;
                    thr_code  <= below(chosen - 6'd1);
                  end else begin
                    state    <= CENTRE;
                    thr_code <= chosen;
                  end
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

  function automatic logic [7:0] capped(input logic [8:0] value);
    capped = value > 9'd255 ? 8'd255 : value[7:0];
  endfunction

  function automatic logic [5:0] below(input logic [5:0] code);
    below = code > CONFIRM_STEP ? code - CONFIRM_STEP : 6'd0;
  endfunction

  // Q in 1/32 for a count of errored words out of COUNT_WORDS, each word taken as 64 chances of an
  // error, so the inverse gaussian tail of 1 - (1 - count / 256) ^ (1 / 64); the table between the
  // markers is written by benches/logic/tail_table.py
  // tail table begins
  function automatic logic [6:0] tail_q(input logic [8:0] count);
    case (count)
      9'd1: tail_q = 7'd123;
      9'd2: tail_q = 7'd117;
      9'd3: tail_q = 7'd114;
      9'd4: tail_q = 7'd112;
      9'd5: tail_q = 7'd110;
      9'd6: tail_q = 7'd108;
      9'd7: tail_q = 7'd107;
      9'd8: tail_q = 7'd105;
      9'd9: tail_q = 7'd104;
      9'd10: tail_q = 7'd103;
      9'd11, 9'd12: tail_q = 7'd102;
      9'd13: tail_q = 7'd101;
      9'd14: tail_q = 7'd100;
      9'd15, 9'd16: tail_q = 7'd99;
      9'd17, 9'd18: tail_q = 7'd98;
      9'd19, 9'd20: tail_q = 7'd97;
      9'd21, 9'd22: tail_q = 7'd96;
      9'd23, 9'd24: tail_q = 7'd95;
      9'd25, 9'd26: tail_q = 7'd94;
      9'd27, 9'd28, 9'd29: tail_q = 7'd93;
      9'd30, 9'd31, 9'd32: tail_q = 7'd92;
      9'd33, 9'd34, 9'd35: tail_q = 7'd91;
      9'd36, 9'd37, 9'd38, 9'd39: tail_q = 7'd90;
      9'd40, 9'd41, 9'd42: tail_q = 7'd89;
      9'd43, 9'd44, 9'd45, 9'd46: tail_q = 7'd88;
      9'd47, 9'd48, 9'd49, 9'd50: tail_q = 7'd87;
      9'd51, 9'd52, 9'd53, 9'd54: tail_q = 7'd86;
      9'd55, 9'd56, 9'd57, 9'd58, 9'd59: tail_q = 7'd85;
      9'd60, 9'd61, 9'd62, 9'd63, 9'd64: tail_q = 7'd84;
      9'd65, 9'd66, 9'd67, 9'd68, 9'd69: tail_q = 7'd83;
      9'd70, 9'd71, 9'd72, 9'd73, 9'd74, 9'd75: tail_q = 7'd82;
      9'd76, 9'd77, 9'd78, 9'd79, 9'd80, 9'd81: tail_q = 7'd81;
      9'd82, 9'd83, 9'd84, 9'd85, 9'd86, 9'd87: tail_q = 7'd80;
      9'd88, 9'd89, 9'd90, 9'd91, 9'd92, 9'd93: tail_q = 7'd79;
      9'd94, 9'd95, 9'd96, 9'd97, 9'd98, 9'd99, 9'd100: tail_q = 7'd78;
      9'd101, 9'd102, 9'd103, 9'd104, 9'd105, 9'd106: tail_q = 7'd77;
      9'd107, 9'd108, 9'd109, 9'd110, 9'd111, 9'd112, 9'd113: tail_q = 7'd76;
      9'd114, 9'd115, 9'd116, 9'd117, 9'd118, 9'd119, 9'd120, 9'd121: tail_q = 7'd75;
      9'd122, 9'd123, 9'd124, 9'd125, 9'd126, 9'd127, 9'd128: tail_q = 7'd74;
      9'd129, 9'd130, 9'd131, 9'd132, 9'd133, 9'd134, 9'd135: tail_q = 7'd73;
      9'd136, 9'd137, 9'd138, 9'd139, 9'd140, 9'd141, 9'd142, 9'd143: tail_q = 7'd72;
      9'd144, 9'd145, 9'd146, 9'd147, 9'd148, 9'd149, 9'd150: tail_q = 7'd71;
      9'd151, 9'd152, 9'd153, 9'd154, 9'd155, 9'd156, 9'd157, 9'd158: tail_q = 7'd70;
      9'd159, 9'd160, 9'd161, 9'd162, 9'd163, 9'd164, 9'd165: tail_q = 7'd69;
      9'd166, 9'd167, 9'd168, 9'd169, 9'd170, 9'd171, 9'd172, 9'd173: tail_q = 7'd68;
      9'd174, 9'd175, 9'd176, 9'd177, 9'd178, 9'd179, 9'd180: tail_q = 7'd67;
      9'd181, 9'd182, 9'd183, 9'd184, 9'd185, 9'd186, 9'd187: tail_q = 7'd66;
      9'd188, 9'd189, 9'd190, 9'd191, 9'd192, 9'd193, 9'd194: tail_q = 7'd65;
      9'd195, 9'd196, 9'd197, 9'd198, 9'd199, 9'd200: tail_q = 7'd64;
      9'd201, 9'd202, 9'd203, 9'd204, 9'd205, 9'd206: tail_q = 7'd63;
      9'd207, 9'd208, 9'd209, 9'd210, 9'd211, 9'd212: tail_q = 7'd62;
      9'd213, 9'd214, 9'd215, 9'd216, 9'd217: tail_q = 7'd61;
      9'd218, 9'd219, 9'd220, 9'd221, 9'd222: tail_q = 7'd60;
      9'd223, 9'd224, 9'd225, 9'd226, 9'd227: tail_q = 7'd59;
      9'd228, 9'd229, 9'd230, 9'd231: tail_q = 7'd58;
      9'd232, 9'd233, 9'd234, 9'd235: tail_q = 7'd57;
      9'd236, 9'd237, 9'd238: tail_q = 7'd56;
      9'd239, 9'd240: tail_q = 7'd55;
      default: tail_q = 7'd0;
    endcase
  endfunction
  // tail table ends

endmodule
