  localparam int ANSWER = 37;
