// elv_bkfa with a port X that the registry does not have
module elv_bkfa (SI, CI, A, KI, CE, SE, M, MB, SO, CO, KO, X);
	input SI, CI, A, KI, CE, SE, M, MB, X;
	output SO, CO, KO;
endmodule
