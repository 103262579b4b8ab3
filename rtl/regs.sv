// Register block

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  output logic        enable,
  output logic        frac_en,
  output logic        start,
  output logic        band_override,
  output logic [2:0]  override_band,
  output logic [4:0]  word_int,
  output logic [15:0] word_frac,
  output logic [2:0]  icp,
  output logic        word_changed,

  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        trusted,
  input  logic [2:0]  band,
  input  logic [3:0]  state,
  input  logic [11:0] count
);

  localparam logic [2:0] CTRL      = 3'd0;
  localparam logic [2:0] WORD_INT  = 3'd1;
  localparam logic [2:0] WORD_FRAC = 3'd2;
  localparam logic [2:0] ICP       = 3'd3;
  localparam logic [2:0] STATUS    = 3'd4;
  localparam logic [2:0] COUNT     = 3'd5;

  logic word_refused;
  logic accepted;

  assign accepted = (reg_wdata[4:0] >= 5'd12) && (reg_wdata[4:0] <= 5'd20)
                    && (reg_wdata[15:5] == '0);

  // Write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b1;
      frac_en       <= 1'b0;
      start         <= 1'b0;
      band_override <= 1'b0;
      override_band <= 3'd0;
      word_int      <= 5'd16;
      word_frac     <= 16'd0;
      icp           <= 3'd4;
      word_refused  <= 1'b0;
      word_changed  <= 1'b0;
    end else begin
      start        <= 1'b0;
      word_changed <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CTRL: begin
            enable        <= reg_wdata[0];
            frac_en       <= reg_wdata[1];
            start         <= reg_wdata[2];
            band_override <= reg_wdata[3];
            override_band <= reg_wdata[6:4];
            word_changed  <= (reg_wdata[1] != frac_en);
          end
          WORD_INT: begin
            // Refuse a word outside 12 to 20 and keep the running one
            if (accepted) begin
              word_int     <= reg_wdata[4:0];
              word_refused <= 1'b0;
              word_changed <= (reg_wdata[4:0] != word_int);
            end else begin
              word_refused <= 1'b1;
            end
          end
          WORD_FRAC: begin
            word_frac    <= reg_wdata;
            word_changed <= frac_en && (reg_wdata != word_frac);
          end
          ICP: icp <= reg_wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (reg_addr)
      CTRL:      reg_rdata = {9'd0, override_band, band_override, 1'b0, frac_en, enable};
      WORD_INT:  reg_rdata = {11'd0, word_int};
      WORD_FRAC: reg_rdata = word_frac;
      ICP:       reg_rdata = {13'd0, icp};
      STATUS:    reg_rdata = {4'd0, state, word_refused, band, trusted, cal_fail, ref_lost, locked};
      COUNT:     reg_rdata = {4'd0, count};
      default:   reg_rdata = 16'd0;
    endcase
  end

endmodule
