`timescale 1ns / 1ps

// one charge every 20 us, far beyond the baseline's recovery; prints "record charge tot_ns",
// with -1 where no hit came
module linearity;

    logic hit;
    real out_mv;
    real rise;
    real fall;
    real charges[$];

    channel_model channel (.hit(hit), .out_mv(out_mv));

    always @(posedge hit) rise = $realtime;
    always @(negedge hit) fall = $realtime;

    initial begin
        for (int tenth = 20; tenth < 30; tenth++)
            charges.push_back(tenth / 10.0);
        for (int charge = 3; charge <= 100; charge++)
            charges.push_back(charge);
        #20000;
        foreach (charges[index]) begin
            rise = -1.0;
            fall = -1.0;
            channel.inject(charges[index]);
            #20000;
            if (rise >= 0.0 && fall > rise)
                $display("record %.1f %.4f", charges[index], fall - rise);
            else
                $display("record %.1f -1", charges[index]);
        end
        $finish;
    end

endmodule
