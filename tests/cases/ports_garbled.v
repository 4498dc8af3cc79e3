// elv_bkfa with the closing parenthesis of its module line lost
module elv_bkfa (SI, CI, A, KI, CE, SE, M, MB, SO, CO, KO;
	input SI, CI, A, KI;
	input CE, SE;
	input M, MB;
	output SO, CO, KO;
endmodule
