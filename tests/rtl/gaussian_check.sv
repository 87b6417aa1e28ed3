// Draws of the model's Gaussian source: mean, sigma, tail share and repeats

`timescale 1ns / 1ps

module gaussian_check;

    localparam int DRAWS = 50000;

    gaussian_source first ();
    gaussian_source again ();
    gaussian_source other ();

    initial begin
        real draw, last, sum, squares, beyond;
        int  repeats, differ, same;
        sum = 0.0;
        squares = 0.0;
        beyond = 0.0;
        repeats = 0;
        differ = 0;
        same = 0;
        last = 1.0e9;
        first.start(3303);
        again.start(3303);
        other.start(3304);

        for (int k = 0; k < DRAWS; k++) begin
            draw = first.draw();
            sum += draw;
            squares += draw * draw;
            if (draw > 1.0 || draw < -1.0) beyond += 1.0;
            if (draw == last) repeats++;
            last = draw;
            if (again.draw() == draw) same++;
            if (other.draw() != draw) differ++;
        end

        $display("draws = %0d", DRAWS);
        $display("mean = %0.6f", sum / DRAWS);
        $display("sigma = %0.6f", $sqrt(squares / DRAWS - (sum / DRAWS) ** 2));
        $display("beyond_one_sigma = %0.6f", beyond / DRAWS);
        $display("repeats = %0d", repeats);
        $display("same_seed_equal = %0d", same);
        $display("other_seed_differ = %0d", differ);
        $finish;
    end

endmodule
