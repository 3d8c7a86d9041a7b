// Self-synchronising PRBS7 checker (x^7 + x^6 + 1) on the 16-bit word, bit 0 first. Every
// bit must equal the XOR of the bits six and seven places back, with the history carried
// over from the previous word. Because an all-zero stream passes that recurrence, a zero
// that ends a run of seven or more zeros is counted as an error too.
module prbs7_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic [15:0] data,
  output logic        lock,
  output logic [15:0] count
);

  localparam logic [6:0] LOCK_BITS = 7'd64;

  logic [6:0]  history;
  logic        primed;
  logic [6:0]  clean_bits;

  logic [22:0] stream;
  logic [15:0] checked;
  logic [15:0] recurrence_error;
  logic [15:0] zero_error;
  logic [15:0] bit_error;
  logic [4:0]  errors;
  logic [16:0] count_sum;
  logic [6:0]  clean_next;

  // the word behind its last seven bits, oldest first
  assign stream           = {data, history};
  assign checked          = primed ? 16'hFFFF : 16'hFF80;
  assign recurrence_error = stream[22:7] ^ stream[16:1] ^ stream[15:0];
  assign zero_error       = ~(stream[22:7] | stream[21:6] | stream[20:5] | stream[19:4]
                          | stream[18:3] | stream[17:2] | stream[16:1]);
  assign bit_error        = (recurrence_error | zero_error) & checked;
  assign errors           = 5'($countones(bit_error));
  assign count_sum        = {1'b0, count} + {12'd0, errors};

  // lock after LOCK_BITS checked bits in a row without error
  always_comb begin
    if (errors != 5'd0)
      clean_next = 7'd0;
    else if (clean_bits >= LOCK_BITS)
      clean_next = clean_bits;
    else
      clean_next = clean_bits + (primed ? 7'd16 : 7'd9);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history    <= 7'd0;
      primed     <= 1'b0;
      clean_bits <= 7'd0;
      lock       <= 1'b0;
      count      <= 16'd0;
    end else begin
      history <= data[15:9];

      if (!enable) begin
        primed     <= 1'b0;
        clean_bits <= 7'd0;
        lock       <= 1'b0;
      end else begin
        primed     <= 1'b1;
        clean_bits <= clean_next;
        lock       <= clean_next >= LOCK_BITS;
      end

      if (clear)
        count <= 16'd0;
      else if (enable)
        count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
    end
  end

endmodule
