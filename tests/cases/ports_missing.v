// elv_bkfa without its KI port
module elv_bkfa (SI, CI, A, CE, SE, M, MB, SO, CO, KO);
	input SI, CI, A;
	input CE, SE;
	input M, MB;
	output SO, CO, KO;
endmodule
