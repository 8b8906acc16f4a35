// Reader for the model's parameter files, one "name value" line each with # comments.
package adc_params;

    function automatic string path_from_plusarg(string plusarg);
        string path;
        if (!$value$plusargs({plusarg, "=%s"}, path))
            $fatal(1, "+%s=PATH is missing from the command line", plusarg);
        return path;
    endfunction

    // Every line of the file is read, so a garbled line stops the run even
    // when it holds another block's name.
    function automatic real value(string path, string name);
        integer file;
        integer line_number;
        integer fields;
        integer found;
        integer position;
        string  line;
        string  text;
        string  key;
        string  extra;
        real    number;
        real    result;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s cannot be read", path);

        found       = 0;
        result      = 0.0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number = line_number + 1;

            // COMMENT
            position = 0;
            while (position < line.len() && line[position] != "#")
                position = position + 1;
            text = "";
            if (position > 0)
                text = line.substr(0, position - 1);

            // NAME AND VALUE
            key    = "";
            fields = $sscanf(text, "%s %f %s", key, number, extra);
            if (fields <= 0 || key == "")
                continue;
            if (fields != 2)
                $fatal(1, "%s:%0d: expected 'name value', read '%s'", path, line_number, text);
            if (key == name) begin
                if (found != 0)
                    $fatal(1, "%s:%0d: %s is given twice", path, line_number, name);
                found  = 1;
                result = number;
            end
        end
        $fclose(file);

        if (found == 0)
            $fatal(1, "%s has no value for %s", path, name);
        return result;
    endfunction

endpackage
