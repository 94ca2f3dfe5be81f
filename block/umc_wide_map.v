// Yosys techmap, run between coarse and fine synthesis (block/run.py): wide AND / OR
// reductions onto the 8-input static cells, because ABC maps no gate of more than 6 inputs
// (measured: &x[7:0] and |x[7:0] come out of `abc -liberty` as nand2/nor2/inv trees).
//   $reduce_and of W == 8 -> umc_and8_1; W > 8 -> floor(W/8) umc_nand8_1 and a NOR of their
//     outputs (with the rest ANDed), one inverting stage fewer than AND8s into an AND
//   $reduce_or / $reduce_bool of W >= 8 -> umc_nand8_1 on inverted inputs (|x = !&!x), same
//   $logic_not of W >= 8 (a zero detector, !|x) -> floor(W/8) umc_nor8_1, their outputs ANDed
// Narrower reductions fall through (_TECHMAP_FAIL_) to the generic mapping and ABC.
(* techmap_celltype = "$reduce_and" *)
module _umc_reduce_and8 (A, Y);
  parameter A_SIGNED = 0;
  parameter A_WIDTH = 0;
  parameter Y_WIDTH = 0;
  input [A_WIDTH-1:0] A;
  output [Y_WIDTH-1:0] Y;
  localparam N = A_WIDTH / 8, R = A_WIDTH % 8;
  wire _TECHMAP_FAIL_ = A_WIDTH < 8;
  wire [N-1:0] w;
  genvar k;
  generate
    if (N == 1 && R == 0) begin : one
      umc_and8_1 u (.A0(A[0]), .A1(A[1]), .A2(A[2]), .A3(A[3]),
                    .A4(A[4]), .A5(A[5]), .A6(A[6]), .A7(A[7]), .Y(Y[0]));
      if (Y_WIDTH > 1) assign Y[Y_WIDTH-1:1] = 0;
    end else begin : many
      // wider: NAND8 per byte, then a NOR of their outputs (one inverting stage fewer than AND8s)
      for (k = 0; k < N; k = k + 1) begin : g
        umc_nand8_1 u (.A0(A[8*k]), .A1(A[8*k+1]), .A2(A[8*k+2]), .A3(A[8*k+3]),
                       .A4(A[8*k+4]), .A5(A[8*k+5]), .A6(A[8*k+6]), .A7(A[8*k+7]), .Y(w[k]));
      end
      if (R > 0) assign Y = {{(Y_WIDTH-1){1'b0}}, (&A[A_WIDTH-1:8*N]) & ~(|w)};
      else       assign Y = {{(Y_WIDTH-1){1'b0}}, ~(|w)};
    end
  endgenerate
endmodule

(* techmap_celltype = "$reduce_or $reduce_bool" *)
module _umc_reduce_or8 (A, Y);
  parameter A_SIGNED = 0;
  parameter A_WIDTH = 0;
  parameter Y_WIDTH = 0;
  input [A_WIDTH-1:0] A;
  output [Y_WIDTH-1:0] Y;
  localparam N = A_WIDTH / 8, R = A_WIDTH % 8;
  wire _TECHMAP_FAIL_ = A_WIDTH < 8;
  wire [N-1:0] w;
  wire [A_WIDTH-1:0] n = ~A;
  genvar k;
  generate
    for (k = 0; k < N; k = k + 1) begin : g
      umc_nand8_1 u (.A0(n[8*k]), .A1(n[8*k+1]), .A2(n[8*k+2]), .A3(n[8*k+3]),
                     .A4(n[8*k+4]), .A5(n[8*k+5]), .A6(n[8*k+6]), .A7(n[8*k+7]), .Y(w[k]));
    end
    if (R > 0)      assign Y = {{(Y_WIDTH-1){1'b0}}, |{A[A_WIDTH-1:8*N], w}};
    else if (N > 1) assign Y = {{(Y_WIDTH-1){1'b0}}, |w};
    else            assign Y = {{(Y_WIDTH-1){1'b0}}, w};
  endgenerate
endmodule

(* techmap_celltype = "$logic_not" *)
module _umc_logic_not8 (A, Y);
  parameter A_SIGNED = 0;
  parameter A_WIDTH = 0;
  parameter Y_WIDTH = 0;
  input [A_WIDTH-1:0] A;
  output [Y_WIDTH-1:0] Y;
  localparam N = A_WIDTH / 8, R = A_WIDTH % 8;
  wire _TECHMAP_FAIL_ = A_WIDTH < 8;
  wire [N-1:0] w;
  genvar k;
  generate
    for (k = 0; k < N; k = k + 1) begin : g
      umc_nor8_1 u (.A0(A[8*k]), .A1(A[8*k+1]), .A2(A[8*k+2]), .A3(A[8*k+3]),
                    .A4(A[8*k+4]), .A5(A[8*k+5]), .A6(A[8*k+6]), .A7(A[8*k+7]), .Y(w[k]));
    end
    if (R > 0)      assign Y = {{(Y_WIDTH-1){1'b0}}, ~(|A[A_WIDTH-1:8*N]) & (&w)};
    else if (N > 1) assign Y = {{(Y_WIDTH-1){1'b0}}, &w};
    else            assign Y = {{(Y_WIDTH-1){1'b0}}, w};
  endgenerate
endmodule
