// Parameter file of the converter model: one "name value" line each, other lines are skipped

package model_parameters;

    // The file named by +parameters=FILE
    function automatic string file_name();
        string name;
        if (!$value$plusargs("parameters=%s", name))
            $fatal(1, "model: no +parameters=FILE given");
        return name;
    endfunction

    function automatic real lookup(string name);
        int     handle;
        string  line;
        string  key;
        real    value;
        handle = $fopen(file_name(), "r");
        if (handle == 0)
            $fatal(1, "model: cannot open %s", file_name());
        while (!$feof(handle)) begin
            line = "";
            void'($fgets(line, handle));
            if ($sscanf(line, "%s %f", key, value) == 2 && key == name) begin
                $fclose(handle);
                return value;
            end
        end
        $fclose(handle);
        $fatal(1, "model: %s has no value for %s", file_name(), name);
        return 0.0;
    endfunction

endpackage
